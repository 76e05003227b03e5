Ninta search energy bench: 32 random keys
.include ninta_harness.spice
.include ninta_standin.spice
.include ninta_cosim.spice
.include ../build/patterns/energy_host.sp
.include ../build/patterns/contents.ic

* start awake with both gated rails up, so that no wake-up falls in this run
.ic v(xmacro.vddv)={vdd} v(vddl)={vdd}

.model seq d_cosim simulation="ivlng" delay=150e-12
+ sim_args=["$ROOT/build/sim/ninta_drive.vvp" "+pattern:$ROOT/build/patterns/energy.txt" "+log:answers.txt"]

* Integrate with Gear, because the damped trapezoidal rule stopped with a too-small
* timestep once the extracted rows' coupling capacitance was in
.options klu method=gear
.save i(vmacro) i(vseq)
.tran 0.1n 740n 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata energy.dat i(vmacro) i(vseq)
.endc
.end
