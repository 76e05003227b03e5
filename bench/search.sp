Ninta search bench: writes and searches through the sequencer
.include ninta_harness.spice
.include ninta_standin.spice
.include ninta_cosim.spice
.include ../build/patterns/search_host.sp
.include ../build/patterns/search.ic

* start awake with both gated rails up, so that no wake-up falls in this run
.ic v(xmacro.vddv)={vdd} v(vddl)={vdd}

.model seq d_cosim simulation="ivlng" delay=150e-12
+ sim_args=["$ROOT/build/sim/ninta_drive.vvp" "+pattern:$ROOT/build/patterns/search.txt" "+log:answers.txt"]

* Integrate with Gear, because the damped trapezoidal rule stopped with a too-small
* timestep at ss_cold once the extracted rows' coupling capacitance was in. On the ternary
* macro the run at tt stopped with no convergent step at 681.3 ns, while the latches of
* entry 15 flipped under its wordline, with its contents held either way. A 10 GOhm shunt
* from every node to ground, about 0.1 nA a node, lets it through with no wrong answer.
* This bench checks answers only, so the shunt's current does not enter a figure.
.options klu method=gear rshunt=1e10
.save v(eval) v(m0)
.tran 0.1n 1400n 0 2n

.control
run
rusage time
.endc
.end
