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
* timestep at ss_cold once the extracted rows' coupling capacitance was in, and on the
* ternary macro it stopped between 752 and 812 ns at tt, ss_cold, sf_cold and fs_cold. On
* the ternary macro the run at tt stopped with no convergent step at 681.3 ns, while the
* latches of entry 15 flipped under its wordline, with its contents held either way. A
* 10 GOhm shunt from every node to ground, about 0.1 nA a node, lets it through with no
* wrong answer. This bench checks answers only, so the shunt's current does not enter a
* figure. At tt Newton's direct try at the operating point failed before gmin stepping
* found it, so the run goes to gmin stepping at once (noopiter).
.options klu method=gear rshunt=1e10 noopiter

* Hold the step near 0.1 ns through the first 2.5 ns of each write window, where the
* wordline rises and the addressed latches flip. At ss_cold, sf_cold and fs_cold the run
* stopped there with no convergent step, 1.7 to 2.1 ns into the windows of entries 0, 4
* and 8, with shunts of 100 MOhm to 10 GOhm and without one, and also with the cosine's
* period doubled to 2.5 ns. The search pattern accepts a write at edge 3 and every second
* edge after it, 16 in all, and each write window opens 10 ns after its edge, so the windows
* start at 80 ns and every 40 ns after. The cosine on the isolated node tick sets the step
* by its truncation error, and it is zero at both ends of each window. The step is held the
* same way from 1360 ns to the end, where the run at sf_cold stopped 2.3 ns after edge 68,
* the edge after the search of the absent key.
Vwin win 0 pulse(0 1 79.95n 0.1n 0.1n 2.4n 40n)
Btick tick 0 v = (time > 79n && time < 686n) ? v(win) * (1 - cos(6.2831853*(time - 80n)/1.25n))
+ : ((time > 1360n) ? 1 - cos(6.2831853*(time - 1360n)/1.25n) : 0)
Ctick tick 0 1p
.save v(eval) v(m0)
.tran 0.1n 1400n 0 2n

.control
run
rusage time
.endc
.end
