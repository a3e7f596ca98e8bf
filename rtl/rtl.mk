# SEQUENCER RTL
# The d_cosim image holds one root module, the single-vector shell, so the sources are listed
# rather than taken as rtl/*.sv, which would also compile the real-number model.
SEQ_SOURCES := rtl/insera_seq.sv rtl/insera_seq_cosim_top.sv
SEQ_VVP := build/rtl/insera_seq.vvp
SEQ_TB_VVP := build/rtl/insera_seq_tb.vvp

.PHONY: rtl seq_tb

rtl: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_SOURCES) | build/rtl
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH, so $@ cannot be built for d_cosim"; exit 1; }
	iverilog -g2012 -Wall -s insera_seq_cosim_top -o $@ $(SEQ_SOURCES)

# DIRECTED TEST
seq_tb: $(SEQ_TB_VVP)
	vvp -n $< | tee build/rtl/insera_seq_tb.log
	@grep -q '^failures = 0$$' build/rtl/insera_seq_tb.log && grep -q '^unknown_outputs = 0$$' build/rtl/insera_seq_tb.log

$(SEQ_TB_VVP): rtl/insera_seq.sv tests/cases/seq/insera_seq_tb.sv | build/rtl
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH, so $@ cannot be built"; exit 1; }
	iverilog -g2012 -Wall -s insera_seq_tb -o $@ $^

build/rtl:
	mkdir -p $@
