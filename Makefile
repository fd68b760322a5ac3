PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
MAGIC := magic -dnull -noconsole -T $(TECH) -rcfile lineslice.tcl
TCLSH := tclsh
PYTHON_EXE ?= python3
export PYTHON_EXE
JOBS ?= $(shell nproc)

SLICES := inv_1 tap_end clkdrv3 dom_or4_k3 doe_nor4_k3
TILED := inv_1_x3 tap_end_x3 row_tap_inv row_tap_inv_x3 clkdrv3_x3 row_tap_clkdrv3 dom_or4_k3_x3 row_tap_dom doe_nor4_k3_x3
CELLS := $(SLICES) $(TILED)

.PHONY: all library rules rules-table rules-doc char views docs docs-current datasheets datasheets-current unit lef-read lef-read-negative magic-tests check signoff signoff-chains cross state-check state-check-negative setup-check chain-decks chain-decks-current chain-verilog-check chain-verilog-negative rail-drop clock-row clock-row-record pending test clean

# Only make (all) writes the committed views. Every other build writes its own under
# build/views, which sign-off compares with the committed ones.
VIEWS ?= $(CURDIR)/build/views

all:
	$(MAKE) views VIEWS=$(CURDIR)/views
	$(MAKE) docs datasheets rules-doc

library:
	mkdir -p build
	$(MAGIC) < scripts/build_library.tcl > build/library.log 2>&1 || { tail -20 build/library.log; exit 1; }
	grep -q '^build: done' build/library.log

# the rules table must be what a fresh dump of the kit's tech file gives
rules-table:
	mkdir -p build/rules
	echo 'source tcl/lineslice/lineslice.tcl; lineslice rules -dump build/rules/rules_ihp_sg13g2.tcl' | $(TCLSH)
	cmp build/rules/rules_ihp_sg13g2.tcl tcl/lineslice/rules_ihp_sg13g2.tcl \
		|| { echo "tcl/lineslice/rules_ihp_sg13g2.tcl is stale: run lineslice rules -dump" >&2; exit 1; }

# the probes at each rule and one grid step below, one run of the kit's deck on them,
# and the study's report, which must match the committed one
RULES_OUT ?= build/rules/rules.md

rules-probes:
	mkdir -p build/rules
	$(MAGIC) < scripts/rules_probes.tcl > build/rules/probes.log 2>&1 || { tail -20 build/rules/probes.log; exit 1; }
	grep -q '^rules: probes [0-9]' build/rules/probes.log || { grep '^rules:' build/rules/probes.log; exit 1; }

rules: rules-table rules-probes
	$(TCLSH) scripts/rules_study.tcl -probes build/rules/probes.tcl -gds build/rules/probes.gds -work build/rules \
		-pending signoff/pending -out $(RULES_OUT) -jobs $(JOBS)
	cmp $(RULES_OUT) doc/rules.md || { echo "doc/rules.md differs from the study's report: run make rules-doc" >&2; exit 1; }

rules-doc: rules-table rules-probes
	$(TCLSH) scripts/rules_study.tcl -probes build/rules/probes.tcl -gds build/rules/probes.gds -work build/rules \
		-pending signoff/pending -out doc/rules.md -jobs $(JOBS)

# every cell at every corner, on the netlists of signoff extract
char: library
	$(TCLSH) tcl/lineslice/char_cli.tcl -corner all $(CELLS) > build/char.log 2>&1 || { tail -20 build/char.log; exit 1; }
	tail -1 build/char.log

views: char
	LINESLICE_VIEWS=$(VIEWS) $(MAGIC) < scripts/build_views.tcl > build/views.log 2>&1 || { tail -20 build/views.log; exit 1; }
	grep -q '^views: done' build/views.log

DOCGEN = echo 'source tcl/lineslice/template.tcl; source tcl/lineslice/docgen.tcl; lineslice::docgen::template_md $(1)' | $(TCLSH)

docs:
	$(call DOCGEN,doc/template.md)

# the committed template document must be the one its generator writes now
docs-current:
	mkdir -p build
	$(call DOCGEN,build/template.md)
	cmp build/template.md doc/template.md || { echo "doc/template.md is stale: run make docs" >&2; exit 1; }

# datasheets from the committed Liberty files, beside the kit's gates
DATASHEETS := inv_1 dom_or4_k3 doe_nor4_k3 clkdrv3

datasheets:
	$(TCLSH) scripts/datasheet.tcl $(DATASHEETS)

datasheets-current:
	mkdir -p build/datasheets
	$(TCLSH) scripts/datasheet.tcl -out build/datasheets $(DATASHEETS)
	for cell in $(DATASHEETS); do cmp build/datasheets/$$cell.md doc/datasheets/$$cell.md \
		|| { echo "doc/datasheets/$$cell.md is stale: run make datasheets" >&2; exit 1; }; done

unit:
	$(TCLSH) tests/run_unit.tcl

check: views
	$(TCLSH) tcl/lineslice/check_cli.tcl $(CELLS)

signoff: views
	signoff run signoff/lineslice.toml

signoff-chains: views
	signoff run signoff/chains.toml

# The clock-driver row's edges from that run against the driver's Liberty at each phase's
# load, the strap's RC at the far end, and the load that the clkdrv3 datasheet is given
CLOCK_ROW_EXTRACT = signoff extract signoff/chains.toml chain_doe4_k3_s16 \
	&& signoff extract signoff/lineslice.toml doe_nor4_k3 clkdrv3

clock-row: signoff-chains
	$(CLOCK_ROW_EXTRACT)
	$(TCLSH) scripts/clock_row.tcl

clock-row-record: library
	$(CLOCK_ROW_EXTRACT)
	signoff sim signoff/chains.toml clock_driver_row --corner typ > build/clock_driver_row.txt 2>&1 \
		|| { cat build/clock_driver_row.txt; exit 1; }
	$(TCLSH) scripts/clock_row.tcl -values build/signoff/chains.sim.clock_driver_row/spec/values.csv \
		-lef views/chain_doe4_k3_s16/chain_doe4_k3_s16.lef -write

# the tap bench's load figures against the capacitors of the extracted netlist, and the
# datasheet's energy per transition against a second simulation
cross: signoff
	signoff extract signoff/lineslice.toml tap_end tap_end_x3
	$(TCLSH) scripts/tap_load_cross.tcl
	signoff sim signoff/lineslice.toml inv_energy --corner typ > build/inv_energy.txt 2>&1 || { cat build/inv_energy.txt; exit 1; }
	$(TCLSH) scripts/energy_cross.tcl -sim build/inv_energy.txt

# the held-node Verilog of each dynamic slice against its extracted netlist, through
# inputs that fall while CK is high; the combinational models must be caught there
DYNAMIC := dom_or4_k3 doe_nor4_k3

state-check: views
	$(TCLSH) scripts/state_check.tcl -corner all $(DYNAMIC) dom_or4_k3_x3 doe_nor4_k3_x3

state-check-negative: char
	for cell in $(DYNAMIC); do \
		status=0; $(TCLSH) scripts/state_check.tcl -work build/state_check_negative \
			-model tests/cases/state/$${cell}_combinational.v $$cell > build/state_check_$$cell.log 2>&1 || status=$$?; \
		cat build/state_check_$$cell.log; \
		if [ $$status -ne 1 ] || ! grep -q 'differs at .* falls while CK is high' build/state_check_$$cell.log; then \
			echo "state check: the combinational model of $$cell was not caught (status $$status)" >&2; exit 1; fi; \
	done

# setup of A to CK of doe_nor4_k3, simulated at each corner against the Liberty of char
setup-check: char
	$(TCLSH) scripts/setup_check.tcl -corner all doe_nor4_k3

# the chain bench: ngspice decks for signoff, and the chains' Verilog in Icarus, both
# from tcl/lineslice/chain_bench.tcl
CHAIN_BENCHES := chain_dom4_k3 chain_doe4_k3 chain_doe4_k3_s16

chain-decks:
	$(TCLSH) scripts/chain_deck.tcl $(CHAIN_BENCHES)

chain-decks-current:
	mkdir -p build/chain_decks
	$(TCLSH) scripts/chain_deck.tcl -out build/chain_decks $(CHAIN_BENCHES)
	for chain in $(CHAIN_BENCHES); do cmp build/chain_decks/$$chain.sp benches/$$chain.sp \
		|| { echo "benches/$$chain.sp is stale: run make chain-decks" >&2; exit 1; }; done

chain-verilog-check: views
	$(TCLSH) scripts/chain_verilog_check.tcl $(CHAIN_BENCHES)

# Built with the combinational model of its stages, each chain must fail, because every
# stage's input falls while its CK is still high.
chain-verilog-negative: views
	for chain in $(CHAIN_BENCHES); do \
		case $$chain in chain_dom*) cell=dom_or4_k3 ;; chain_doe*) cell=doe_nor4_k3 ;; esac; \
		status=0; $(TCLSH) scripts/chain_verilog_check.tcl -work build/chain_check_negative \
			-model tests/cases/state/$${cell}_combinational.v $$chain > build/chain_check_$$chain.log 2>&1 || status=$$?; \
		cat build/chain_check_$$chain.log; \
		if [ $$status -ne 1 ] || ! grep -q "^chain check: $$chain differs at " build/chain_check_$$chain.log; then \
			echo "chain check: the combinational model of $$cell was not caught in $$chain (status $$status)" >&2; exit 1; fi; \
	done

# supply drop between tap slices of every chain at typ and 1 GHz, on the slices' own
# netlists joined by the rails' and stacks' resistance, which signoff does not extract;
# every chain runs, and a miss fails the target unless signoff/pending lists it
RAIL_CHAINS := chain_dom4_k3 chain_doe4_k3 chain_doe4_k3_s16
RAIL_SLICES := tap_end clkdrv3 dom_or4_k3 doe_nor4_k3

rail-drop: library
	signoff extract signoff/lineslice.toml $(RAIL_SLICES)
	signoff extract signoff/chains.toml $(RAIL_CHAINS)
	status=0; for chain in $(RAIL_CHAINS); do \
		$(TCLSH) scripts/rail_drop.tcl -netlist build/extracted/$$chain.spice -pending signoff/pending $$chain || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# pending is printed whether or not sign-off passed
test:
	status=0; $(MAKE) unit lef-read lef-read-negative docs-current datasheets-current rules magic-tests views check signoff signoff-chains clock-row cross state-check state-check-negative setup-check chain-decks-current chain-verilog-check chain-verilog-negative rail-drop || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# every committed LEF through OpenROAD's reader after the kit's tech LEF, with no warning
lef-read:
	$(TCLSH) scripts/lef_read.tcl

# a LEF with the obsolete NOWIREEXTENSIONATPIN statement must fail that read
lef-read-negative:
	mkdir -p build
	status=0; $(TCLSH) scripts/lef_read.tcl -work build/lef_read_negative tests/cases/lef/read_nowireextension.lef \
		> build/lef_read_negative.log 2>&1 || status=$$?; \
	cat build/lef_read_negative.log; \
	if [ $$status -ne 1 ] || ! grep -q 'NOWIREEXTENSIONATPIN.*read_nowireextension.lef' build/lef_read_negative.log; then \
		echo "lef-read: the NOWIREEXTENSIONATPIN case was not caught (status $$status)" >&2; exit 1; fi

magic-tests:
	$(MAGIC) < tests/magic/test_gen.tcl 2>&1 | grep -v '^Mask-hint property' | tee build/magic_tests.log | grep -E '^(ok|FAIL|miss) |passed, '
	grep -q '^[0-9]* passed, 0 failed$$' build/magic_tests.log
	$(MAGIC) < tests/magic/test_chain.tcl 2>&1 | grep -v '^Mask-hint property' | tee build/magic_chain_tests.log | grep -E '^(ok|FAIL|miss) |passed, '
	grep -q '^[0-9]* passed, 0 failed$$' build/magic_chain_tests.log
