# Comparator: trip point of the later stages

## Third stage off its trip point
With the second stage shortened to 0.3/0.13 um and the third stage left at 1/0.5 um, the `comparator` bench at tt tripped 0.31 mV early (delay -50 ns). The output changed state with `s2` at 0.27 V while the second stage's stored trip point was 0.43 V, because the third stage no longer sat at its own trip point. With a preamplifier gain near 20 that is 0.3 mV at the input. Making the third stage an exact copy of the second (same devices, same current) gave +32 ns at tt.

## Early trip at fast_hot
With the stages matched, fast_hot still gave a delay of -4.6 ns. The comparator itself takes only a few ns there, and the opening of az moved `g2` down by about 0.5 mV, which trips it early. A PMOS of equal width on `az_b` across the inner switch brought the figure to -2.0 ns, and twice the width to +0.9 ns. Running the stages at 240 nA again then gave +14 ns at fast_hot on the rhigh bias and +17.9 ns on the rppd bias.

## Crowbar current in auto-zero
The minimum-length second stage stores `s3` near 0.41 V, close to the threshold of a long-channel output inverter. At tt the supply rose from 1.5 uA in the hold to 4.5 uA in auto-zero. The inverter's NMOS is now 0.15/0.13 um, whose higher threshold keeps it nearly off at that level, and the auto-zero supply is 2.6 uA at tt.

## Later change
Under mismatch the copied third stage missed its trip point by up to 40 mV at `s2`, which spread the delay of ten samples at tt from -35 to +49 ns. The third stage now stores its own trip point and the inverter is replaced by an output stage with a current sink, as described in the note on the trip error under mismatch.
