* clock edges for benches that run the controller as kit cells
* on the bare cell SPICE ngspice can step across the 0.3 to 0.9 ns after a clock
* edge in which the flip-flops switch, and a flip-flop then passes its input
* straight through. A 100 ps edge and breakpoints at 0.35 and 0.6 ns after every
* edge keep the step there near 0.15 ns. The fall of this source lies on the
* clock edge, so it adds no breakpoint of its own.
.param clkedge=100p clk_delay=0
vsteps steps 0 pulse(0 1 {clk_delay+0.5u+clkedge+0.25n} 0.25n {clkedge} {0.5u-clkedge-0.5n} 0.5u)
rsteps steps 0 1k
