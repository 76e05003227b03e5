Ninta search energy bench: 32 random keys
.include ninta_harness.spice
.include ninta_cosim.spice
.include ../build/patterns/contents.ic

.model seq d_cosim simulation="ivlng" delay=150e-12
+ sim_args=["$ROOT/build/sim/ninta_drive.vvp" "+pattern:$ROOT/build/patterns/energy.txt" "+log:answers.txt"]

.options klu
.save i(vmacro)
.tran 0.1n 740n 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata energy.dat i(vmacro)
.endc
.end
