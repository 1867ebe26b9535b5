* clock edges for benches that run the controller as kit cells
* ngspice lets its step grow to about 0.3 ns while the kit's flip-flops switch,
* 0.3 to 0.9 ns after a clock edge, and a flip-flop then passes its input
* straight through. A 100 ps clock edge and two breakpoints at 0.35 and 0.6 ns
* after every edge hold the step near 0.1 ns over that window. The fall of this
* source lies on the clock edge, so it adds no breakpoint of its own there.
.param clkedge=100p
vsteps steps 0 pulse(0 1 {0.5u+clkedge+0.25n} 0.25n {clkedge} {0.5u-clkedge-0.5n} 0.5u)
rsteps steps 0 1k
