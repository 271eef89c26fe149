# The flow's synthesis stalled in Yosys's generic ABC pass

The first run of flow/run (the stock OpenROAD flow on the logic, sky130hd) did not leave synthesis: Yosys's generic ABC pass, inside the flow's synth script, ran for more than 13 minutes at one full core and was stopped. `make -C logic synth` runs the same pass on the same sources in 91 to 94 s. The cause inside the flow was not found. The flow adds its own adder mapping before that pass, which may give ABC a larger problem, but that was not tried apart.

flow/config.mk sets SYNTH_ARGS = -noabc, which leaves out the generic pass. The flow's own ABC still maps the logic to the kit's cells afterwards, and synthesis then took 20 s. The run after it routed with no DRC violation (flow/README.md).
