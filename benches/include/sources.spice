* Input and reference sources for the converter benches
* The bench sets the input target in nA on node target. Each source has 1 GOhm and 0.5 pF
* across it, returned to vdda - 0.4 V. Its current is corrected by the shunt's share at the
* settled level of its own node, a 10 us average, so that once settled the current leaving
* vin or vref into the IP is the target. The ammeters read that current.

vcalibrate vcal 0 {vdd - 0.4}

bsense_in sense_in 0 v = v(vin)
rsense_in sense_in settled_in 10meg
csense_in settled_in 0 1p
bin source_in 0 i = 1n*v(target) - (v(settled_in) - v(vcal))/1g
rin source_in vcal 1g
cin source_in 0 0.5p
vmeter_in vin source_in 0

bsense_ref sense_ref 0 v = v(vref)
rsense_ref sense_ref settled_ref 10meg
csense_ref settled_ref 0 1p
bref source_ref 0 i = 63n - (v(settled_ref) - v(vcal))/1g
rref source_ref vcal 1g
cref source_ref 0 0.5p
vmeter_ref vref source_ref 0
