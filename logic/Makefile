# koulock logic: lint, reset test and synthesis check

SOURCES   := $(sort $(wildcard *.sv))
BUILD     := ../build/logic
TOP       := koulock_logic

.PHONY: lint reset synth clean

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

reset: $(BUILD)/reset_test.vvp
	vvp -n $(BUILD)/reset_test.vvp | tee $(BUILD)/reset_test.log
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/reset_test.log
	@grep -q '^reset_wrong = 0$$' $(BUILD)/reset_test.log

$(BUILD)/reset_test.vvp: bench/reset_test.sv $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s reset_test -o $@ bench/reset_test.sv $(SOURCES)

synth:
	mkdir -p $(BUILD)
	yosys -l $(BUILD)/synth.log -p 'read_slang $(SOURCES); synth -top $(TOP); stat' > /dev/null
	@sed -n '/Printing statistics/,$$p' $(BUILD)/synth.log

clean:
	rm -rf $(BUILD)
