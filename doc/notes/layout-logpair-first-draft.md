# Log pair layout, first draft

Two problems were found in the first draft of `layout/logpair.tcl`, before the first sign-off run.

| problem | figure | cause | fix |
|---|---|---|---|
| Metal2 under the minimum area (M2.d) | 24 error boxes in Magic's DRC, on the dummies' gate pads and the unused bottom or top pad of each active device | the generator's Via1 on a gate pad carries only 0.28 x 0.29 um of Metal2, which is legal once a wire leaves it | every gate pad gets 0.28 x 0.6 um of Metal2, used or not |
| inputs loaded unequally | extracted wiring of `vin` to `vdda` 10.70 fF against 7.17 fF for `vref`, and 3.68 fF from `vin_mid` to `vref` | with each device's source on the left, the 40 um `vin` strip ran beside a dummy's `vdda` strip while the `vref` strip ran beside `vin_mid` | source and drain sides were swapped on XM1, XM3 and XM4, so both inputs lie beside one `vdda` strip; `vref` to `vdda` is now 10.60 fF |

The unequal load moves no DC figure of the `logpair` bench. It would matter where the two inputs settle, after each switch event in the converter.
