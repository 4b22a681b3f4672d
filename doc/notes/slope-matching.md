# Slope currents: ratio mismatch

Only four devices set I_D / I_P to first order: the two NMOS units and the two PMOS mirror devices. The sensitivities were read by shifting one gate by 1 mV, or one width by 4 nm, on the `integrator` bench at tt:

| device, as sized in the run | per 1 mV of gate | per 4 nm of width |
|---|---|---|
| PMOS mirror device, 4/100 um | 0.92 % | 0.094 % |
| NMOS unit, drain-end segment (4/50 um for the gate run, 6/75 um for the width run) | 0.25 % | 0.012 % |
| NMOS unit, source-end segment (same) | 0.07 % | 0.010 % |
| cascodes, error pair, switches, amplifier | under 0.005 % | |

The kit draws its width error (4 nm) once per instance, so a unit of eight separate segments averages it, and the kit's threshold term scales with each segment's area. Pairs of single 4/400 um NMOS gates gave a ratio sigma of 0.22 % over thirty samples, 4/100 um PMOS pairs 0.15 %, 2/100 um PMOS pairs 0.42 % (narrow-width effect).

## What failed
With 4/50 um segments and 4/100 um PMOS devices, thirty samples at tt gave a sigma of 0.355 %, and the ten of the project row 0.37 %. The PMOS pair alone contributed about 0.2 % (0.1 % from each of width and threshold), more than the pair runs had suggested. With 6/75 um segments the sigma was 0.313 %, and with 6/150 um PMOS devices as well it is 0.237 % over thirty samples and 0.248 % over the row's ten.

## Cascode headroom
The unit's drain sits at `ncas` minus the cascode's gate-source voltage. With the first-cut `ncas` (0.53 V at tt) the cascodes had only 0.1 V, and with `ncas` lowered to 0.31 V the stacks had 0.13 to 0.18 V and the nominal ratio moved to +0.75 % at fast_hot. The 1/20 um `ncas` diodes now give the unit 0.26 to 0.31 V and its 4/8 um cascode 0.15 to 0.2 V at every corner.
