# Scale bench: the stored null

The first version of the `scale` bench nulled the WLR's output current with two Newton steps on `naz`. At tt with ten samples it gave spans of 178 to 235 codes (sigma 16.6) and K from 9.45 to 11.65, against a sigma near 6 codes from the sensitivity run. In some samples the null was still far from converged after two steps, so the WLR sat at another operating point and the difference current was wrong.

The bench now repeats the step until the output current is under 0.1 pA, at most eight times, and a null that is still above 1 pA voids the run through an undefined vector, so that the row fails instead of judging a wrong span. With the final cells the largest null left over ten samples at every corner is 0.4 pA.
