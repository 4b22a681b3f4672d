# Comparator: droop of the stored level at fast_hot

## What failed
At fast_hot the `comparator` bench trips before the input reaches the stored level: offset +0.77 mV and delay -129 ns. At tt, slow_cold and slow_hot the stored level holds.

## Cause
The second-stage gate node, which holds the stored offset on the 24 fF coupling capacitor, droops by about 4 mV/us at fast_hot, about 0.1 nA. The minimum-length NMOS az switch sees almost no gate-to-source voltage while the second-stage output sits near ground, so its subthreshold current discharges the node. The opening of az also steps that node by 2.4 mV, about 0.14 mV at the input through the preamplifier gain of 17 at that corner.

## Tried
Lengthening both az switches to 0.4 um raised the injection and moved the tt threshold by +0.18 mV. The fast_hot figure got worse (+3.9 mV), so we reverted.

## Still open
The hold in the converter is about 77 us (from az opening to the end of de-integration), much longer than this bench, so the leakage must come down by about two orders of magnitude. A series pair of switches with its middle node driven to the held level, or a larger coupling capacitor, is the next step.

## Fix
On the `comparator` bench with the real excursion (77 us hold, 0.32 V at tt) the first cut moved its stored level by 3.4 LSB at tt and tripped 284 mV early at fast_hot. The storage is now a 0.3 pF capacitor behind a T-switch whose middle node is held at a replica of the stored level, with a clamp on the preamplifier output. The same bench gives a hold move within 0.007 LSB at every corner (see the note on the output offset storage).
