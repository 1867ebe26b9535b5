* clock edges for benches that run the controller as kit cells
* The kit's cell SPICE carries no junction or wiring capacitance, and ngspice
* then crosses each clock edge in a few long steps in which flip-flops pass
* their input straight through. Sharp edges and four breakpoints up to 0.85 ns
* after every edge hold the step near 0.1 ns while the flip-flops switch.
.param clkedge=100p
vsteps steps 0 pulse(0 1 {0.5u+clkedge} 0.25n 0.25n 0.25n 0.5u)
rsteps steps 0 1k
