# Nyaqore: 128-bit soft-error-robust SRAM macro on SKY130

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/nyaqore.toml
VIEW    ?= extracted
CORNER  ?= tt
NODE    ?=
BIT     ?=
TEMP    ?=
VDD     ?=

SEQ_NETLIST := build/nyq_seq.spice
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/nyq_col.gds
DECKS := benches/pattern.sp benches/access.sp benches/supply.sp benches/standby.sp benches/margins.sp

.PHONY: all seq benches pattern qcrit column layout upset-map model test test-tcl signoff seq-check kit-numbers clean

all: seq benches

# The sequencer mapped onto sky130_fd_sc_hd by Yosys, as a flat SPICE netlist for the decks (not committed).
# Yosys writes both in one run: the SPICE netlist and the gate-level Verilog that the logic bench simulates.
SEQ_VERILOG := build/nyq_seq.v
seq: $(SEQ_NETLIST) $(SEQ_VERILOG)
$(SEQ_NETLIST) $(SEQ_VERILOG) &: rtl/nyq_seq.sv scripts/seq_netlist.sh scripts/seq_spice.py
	scripts/seq_netlist.sh

# The whole-macro decks are generated (and committed with their generator).
benches: $(DECKS)
$(DECKS): scripts/gen_benches.py
	python3 scripts/gen_benches.py benches

# make pattern [VIEW=extracted|schematic] [CORNER=tt|ss_hot|ff_hot|sf_cold|fs_cold|all]
# The exit status says whether every bit read back; the bench's other rows are printed as met or missed.
PATTERN_OUT := build/pattern
pattern_corner = $(if $(filter all,$(CORNER)),,--corner $(CORNER))
pattern: $(SEQ_NETLIST) $(DECKS) $(if $(filter extracted,$(VIEW)),$(LAYOUT_GDS))
	@case "$(VIEW)" in schematic|extracted) ;; *) echo "make pattern: VIEW must be schematic or extracted, not '$(VIEW)'"; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) pattern $(pattern_corner) $(if $(filter schematic,$(VIEW)),--schematic) \
	  --out $(PATTERN_OUT) 2>&1 | tee $(PATTERN_OUT).log
	tclsh scripts/pattern_status.tcl $(PATTERN_OUT)/spec/pattern $(PATTERN_OUT).log signoff/pending

# make qcrit NODE=Q2b BIT=1 CORNER=ss TEMP=-40 [VDD=1.62]: one case beside the 6T at the same corner.
qcrit:
	tclsh benches/qcrit/qcrit_case.tcl -node '$(NODE)' -bit '$(BIT)' -corner '$(CORNER)' -temp '$(TEMP)' -vdd '$(VDD)'

# The drawn column into build/layout, then its sign-off (signoff/column.toml).

$(LAYOUT_GDS): layout/column.tcl
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -E '^Error|invalid command|no such variable' build/layout/magic.log; then \
	  echo "make column: Magic reported errors (build/layout/magic.log)"; rm -f $@; exit 1; fi
	@test -s $@ || { echo "make column: Magic wrote no $@ (build/layout/magic.log)"; exit 1; }

layout: $(LAYOUT_GDS)

column: $(LAYOUT_GDS)
	$(SIGNOFF) run signoff/column.toml

# make model [CORNER=tt]: the model bench at one corner (block runs, the model in Icarus, the macro's read), then
# the model's parameters beside the transistor figures.
MODEL_OUT = build/model/$(CORNER)
model: $(SEQ_NETLIST) $(DECKS) $(LAYOUT_GDS)
	mkdir -p build/model
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT) 2>&1 | tee $(MODEL_OUT).log
	python3 scripts/model_report.py $(MODEL_OUT)

# make upset-map [MODEL_RUN=DIR MODEL_COMMIT="commit X"]: the model struck over a fixed LET list at every corner,
# into doc/upset-map.md and doc/upset_map.png; its parameters from the model bench at all five corners (run here
# unless MODEL_RUN names the --out folder of such a run, made on MODEL_COMMIT).
MODEL_RUN ?=
MODEL_COMMIT ?=
upset-map: $(SEQ_NETLIST) $(DECKS) $(LAYOUT_GDS)
	@if [ -z "$(MODEL_RUN)" ]; then \
	  rm -rf build/model/all; mkdir -p build/model; \
	  set -o pipefail; $(SIGNOFF) sim $(CONFIG) model --out build/model/all 2>&1 | tee build/model/all.log || exit 1; \
	fi
	python3 scripts/upset_map.py $(or $(MODEL_RUN),build/model/all) doc/upset-map.md doc/upset_map.png \
	  "$(if $(MODEL_RUN),signoff sim $(CONFIG) model --out $(MODEL_RUN),signoff sim $(CONFIG) model --out build/model/all)" \
	  $(if $(MODEL_COMMIT),"$(MODEL_COMMIT)")

# The sequencer and decoder check deck at one corner, outside signoff (models, temperature, supply prepended).
SEQ_PROC ?= tt
SEQ_TEMP ?= 27
SEQ_VDD  ?= 1.8
seq-check: $(SEQ_NETLIST)
	mkdir -p build/seq_check
	{ echo "* seq_check at $(SEQ_PROC) $(SEQ_TEMP) C $(SEQ_VDD) V"; \
	  echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" $(SEQ_PROC)'; \
	  echo ".temp $(SEQ_TEMP)"; echo ".param vdd=$(SEQ_VDD)"; tail -n +2 benches/seq_check.sp; } > build/seq_check/run.sp
	ngspice -b build/seq_check/run.sp | tee build/seq_check/run.log | grep -E '^[a-z_0-9]+ *= '
	grep -Eq '^fails *= *0(\.0*)?(e[+-]?0+)?$$' build/seq_check/run.log

# The sequencer through the stock OpenROAD flow (build/flow), judged with OpenSTA at the slow and fast Liberty.
.PHONY: flow
flow: $(SEQ_NETLIST) $(SEQ_VERILOG)
	flow/run.sh

# Kit numbers of doc/kit-numbers.md (read current, off current) at every corner.
kit-numbers:
	scripts/kit_numbers.sh

test-tcl:
	tclsh tests/all.tcl

# Both configurations run even when the first fails; the target fails if either does.
# JOBS=N caps the parallel simulations (each ngspice with the kit's models takes about 2 GB).
JOBS ?=
signoff_jobs = $(if $(JOBS),-j $(JOBS))
signoff: $(SEQ_NETLIST) $(SEQ_VERILOG) $(DECKS) $(LAYOUT_GDS)
	status=0; \
	$(SIGNOFF) run $(CONFIG) $(signoff_jobs) || status=1; \
	$(SIGNOFF) run signoff/column.toml $(signoff_jobs) || status=1; \
	exit $$status

# The README's test command.
test: test-tcl signoff

clean:
	rm -rf build spec
