# Converter stall at slow_hot

After the bump split of the WLR and the wider slope reference (model INL note), the whole sign-off run stopped the `converter` bench at slow_hot at 575.7 us with "timestep too small", trouble reported on `vdda`. That is the comparator's trip in the 63 nA conversion. The other three corners ran through (spans 200, 188 and 212 codes at tt, slow_cold and fast_hot).

We ran the slow_hot deck three ways at once:

| change to the deck | result |
|---|---|
| largest step 50 ns | stopped at 575.7 us, trouble on the integrator's `ipm` |
| `trtol = 1` | stopped at 575.7 us, trouble on `vdda` |
| `rshunt = 1e13` | ran through: codes 28, 128 and 229, span 201 |

The deck now sets `rshunt = 1e13`. It draws at most 0.13 pA from any node, which moves a 74 fF storage node of the comparator by at most 0.14 mV over its 77 us hold. The comparator notes record the same kind of stop at a trip, which a wire load on the new inner nodes cleared then. We did not trace the cause further.
