# Real-number model of koulock: compile and run with Icarus against a parameter file.
# make -C model run PARAMETERS=../tests/cases/model_channel2.svh runs the model alone at channel 2.
PARAMETERS ?= ../tests/cases/model_channel2.svh
WORK ?= ../build/model
SOURCES := $(wildcard *.sv)

.PHONY: run clean

run: $(WORK)/model.vvp
	cd $(WORK) && vvp -n model.vvp

$(WORK)/model.vvp: $(SOURCES) $(PARAMETERS)
	@mkdir -p $(WORK)
	cp $(PARAMETERS) $(WORK)/koulock_parameters.svh
	iverilog -g2012 -I $(WORK) -s koulock_stimulus -o $@ $(SOURCES)

clean:
	rm -rf $(WORK)
