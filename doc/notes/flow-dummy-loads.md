# Clock tree dummy loads below the minimum load

`report_check_types -violators` on the first routed block at the fast corner listed six minimum-capacitance violations, all on cells that the clock tree builder adds to balance its branches (`clkload0` to `clkload5`). Their outputs drive nothing, so each carried 0 fF against the 1 fF `min_capacitance` that the sg13g2 Liberty gives every output pin. No slack was touched.

The tree is now built with `-dont_use_dummy_load`, passed in `CTS_ARGS` with the cluster size of 8 and the buffer distance of 100 um. Without them the clock latency of registers on the same edge spreads over 20 ps at most at the slow corner, which is nothing against the 200 ns clock. The report now lists no violator of slew, load, fanout or pulse width at either corner.
