# Derate lost between flow stages

The first run of the sequencer through the kit's OpenROAD flow set the 5% derate (`set_timing_derate -early 0.95 -late 1.05`) in the SDC, yet its `6_final.sdc` had no derate line. Each stage hands the constraints to the next through `write_sdc`, and that command leaves `set_timing_derate` out. Only the floorplan stage and the repair after clock tree synthesis, which read the SDC as written, timed with the derate. Placement, the repair after global routing and the final report timed without it.

The derate now lives in `flow/derate.tcl`. The flow sources it through `LAYER_PARASITICS_FILE` at every stage, right after the stage's SDC, and the file also sources the platform's own RC settings. The bench's STA sources the same file. In the bench's STA of the second run, the clock buffer `clkbuf_0_clk` shows 0.184 ns early against 0.204 ns late at the slow corner, the ratio of 1.05 to 0.95.
