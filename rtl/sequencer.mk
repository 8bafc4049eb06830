PDK_ROOT ?= /opt/pdk
KIT_STDCELL_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_RTL := rtl/doolatch_cells.sv rtl/doolatch_sequencer.sv
SEQUENCER_PORTS := CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 BUSY ROW0 ROW1 ROW2 ROW3 WLEN \
  EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N DATA0 DATA1 DATA2 DATA3

.PHONY: sequencer sequencer-selfcheck

sequencer: build/doolatch_sequencer.spice build/sequencer_cosim.vvp

# Every register is kept, so that an output register is never merged with an
# internal one of the same function and loaded by the state logic.
# Cells with three or more PMOS in series are left out, because at ss and
# -40 C, which no Liberty of the kit covers, a nor4_1 output took 0.75 ns to
# rise. So are the cells that the kit's OpenROAD platform does not use.
SEQUENCER_DONT_USE := -dont_use sg13g2_nor3_* -dont_use sg13g2_nor4_* -dont_use sg13g2_or3_* -dont_use sg13g2_or4_* \
  -dont_use sg13g2_a221oi_1 -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1
SEQUENCER_SYNTH := \
  read_liberty -lib $(SEQUENCER_LIBERTY); \
  read_slang -D SYNTHESIS --top doolatch_sequencer $(SEQUENCER_RTL); \
  hierarchy -check -top doolatch_sequencer; \
  proc; flatten; \
  setattr -set keep 1 t:$$aldff t:$$adff t:$$dff; \
  synth -top doolatch_sequencer; \
  dfflibmap -liberty $(SEQUENCER_LIBERTY) -dont_use sg13g2_dfrbp_2; \
  abc -liberty $(SEQUENCER_LIBERTY) -D 500 $(SEQUENCER_DONT_USE); \
  opt_clean; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  opt_clean; \
  tee -o build/doolatch_sequencer.stat stat -liberty $(SEQUENCER_LIBERTY); \
  check -assert; \
  write_verilog -noattr -noexpr -nohex -nodec build/doolatch_sequencer.v; \
  write_json build/doolatch_sequencer.json

build/doolatch_sequencer.v build/doolatch_sequencer.json &: $(SEQUENCER_RTL) rtl/sequencer.mk
	mkdir -p build
	yosys -q -l build/doolatch_sequencer.yosys.log -p '$(SEQUENCER_SYNTH)'

# Estimated wire load of every net of the transistor netlist, in fF: a net, and
# each load on it (a cell input or the port). In the flow's routed sequencer
# (make seqflow on this RTL) the wire of 108 of the 117 nets inside the block
# is below it, and the model's sum is about 1.35 times the routed one (note
# "Column select at the slow corner with wire load").
SEQUENCER_WIRE_LOAD := 2,1

build/doolatch_sequencer.spice: build/doolatch_sequencer.json scripts/netlist_to_spice.py rtl/sequencer.mk | build/kit_stdcells.spice
	python3 scripts/netlist_to_spice.py build/doolatch_sequencer.json --top doolatch_sequencer \
	  --kit $(KIT_STDCELL_SPICE) --ports '$(SEQUENCER_PORTS)' --wire-load $(SEQUENCER_WIRE_LOAD) -o $@

build/sequencer_cosim.vvp: benches/cosim/sequencer_cosim.sv $(SEQUENCER_RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s sequencer_cosim $(SEQUENCER_RTL) benches/cosim/sequencer_cosim.sv

build/sequencer_tb.vvp: rtl/tb/sequencer_tb.sv $(SEQUENCER_RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sequencer_tb $(SEQUENCER_RTL) rtl/tb/sequencer_tb.sv

# the same checks with every phase longer than its default
build/sequencer_tb_long.vvp: rtl/tb/sequencer_tb.sv $(SEQUENCER_RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sequencer_tb -P sequencer_tb.SETUP=2 -P sequencer_tb.SENSE=2 -P sequencer_tb.HOLD=2 \
	  -P sequencer_tb.CLAMP=1 -P sequencer_tb.ASSIST=3 -P sequencer_tb.RECOVERY=2 -P sequencer_tb.RELEASE=2 \
	  -P sequencer_tb.WAKE=3 $(SEQUENCER_RTL) rtl/tb/sequencer_tb.sv

# the column released with the wordline, which builds no clamp registers,
# and a one-cycle wake
build/sequencer_tb_late.vvp: rtl/tb/sequencer_tb.sv $(SEQUENCER_RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sequencer_tb -P sequencer_tb.CLAMP=0 -P sequencer_tb.ASSIST=2 -P sequencer_tb.WAKE=1 \
	  $(SEQUENCER_RTL) rtl/tb/sequencer_tb.sv

# the synthesised netlist on the kit's Verilog models, whose specify blocks
# Icarus cannot read
SEQUENCER_KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/sequencer_tb_gate.vvp: rtl/tb/sequencer_tb.sv build/doolatch_sequencer.v
	iverilog -g2012 -gno-specify -DGATE_LEVEL -o $@ -s sequencer_tb $(SEQUENCER_KIT_VERILOG)/sg13g2_udp.v \
	  $(SEQUENCER_KIT_VERILOG)/sg13g2_stdcell.v build/doolatch_sequencer.v rtl/tb/sequencer_tb.sv 2> build/sequencer_tb_gate.iverilog.log

sequencer-selfcheck: build/sequencer_tb.vvp build/sequencer_tb_long.vvp build/sequencer_tb_late.vvp build/sequencer_tb_gate.vvp
	vvp -n build/sequencer_tb.vvp | tee build/sequencer_tb.log
	grep -qx PASS build/sequencer_tb.log
	vvp -n build/sequencer_tb_long.vvp | tee build/sequencer_tb_long.log
	grep -qx PASS build/sequencer_tb_long.log
	vvp -n build/sequencer_tb_late.vvp | tee build/sequencer_tb_late.log
	grep -qx PASS build/sequencer_tb_late.log
	vvp -n build/sequencer_tb_gate.vvp | tee build/sequencer_tb_gate.log
	grep -qx PASS build/sequencer_tb_gate.log

# the cocotb testbench against the phase table and the reset test, in build/seqbench
.PHONY: sequencer-bench
sequencer-bench:
	.venv/bin/python rtl/tb/seqbench.py
