# sram16x16
SIGNOFF ?= signoff
SIGNOFF_RUN ?= $(SIGNOFF) run
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_25C
export PDK_ROOT ?= /opt/pdk

.PHONY: all generate test unit signoff bench crossing clean

# Main job: the whole macro writes and reads a checkerboard at typical, on the drawn column
all: generate layout
	@echo "== checkerboard on the whole macro at $(CORNER), about 12 minutes; the rows held at 85 C add a second run on another core"
	$(SIGNOFF) sim signoff/sram16x16.toml checkerboard --corner $(CORNER)

generate:
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_block_benches.py

# One bench at one corner while designing: make bench BENCH=rsnm CORNER=fs_1p08V_85C
bench: layout
	$(SIGNOFF) sim signoff/sram16x16.toml $(BENCH) --corner $(CORNER)

# Crossings of the corners: slow and hot, fast and cold, fast at low supply (doc/notes/crossing.md)
CROSSINGS := ss_1p08V_m40C:temp=85 ff_1p32V_85C:temp=-40 ff_1p32V_85C:vdd=1.08
CROSSING_BENCHES := write_timing column replica trim_steps array_bias checkerboard
CROSSING_SAMPLED := rsnm write_margin sa_offset
crossing: layout
	@for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; at=$${crossing#*:}; \
		for bench in $(CROSSING_BENCHES) $(CROSSING_SAMPLED); do \
			samples=0; case " $(CROSSING_SAMPLED) " in *" $$bench "*) samples=2;; esac; \
			echo "== crossing $$corner $$at: $$bench"; \
			$(SIGNOFF) sim signoff/sram16x16.toml $$bench --corner $$corner --at $$at --samples $$samples \
				--out build/crossing/$$bench-$$corner-$${at%%=*} || echo "== crossing $$corner $$at: $$bench failed"; \
		done; \
	done

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, each line marked with its name, because the column's five long
# pattern runs would otherwise leave cores idle ahead of the macro's run.
signoff:
	@status=0; mkdir -p build; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/$$name.status; echo "== signoff run $$config"; \
		( $(SIGNOFF_RUN) $$config; echo $$? > build/$$name.status ) 2>&1 | sed -u "s/^/$$name: /" & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		code=$$(cat build/$$name.status 2>/dev/null || echo 1); \
		echo "== $$name: signoff run exited $$code"; \
		[ "$$code" = 0 ] || status=$$code; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== core-minutes of each bench of $$name"; \
		$(PYTHON) scripts/core_minutes.py build/signoff/$$name/spec || status=1; \
	done; \
	exit $$status

# Column layout: the GDS of layout/column.py, the own LU.b and wide-line checks, and the schematic
# that LVS compares it with
KLAYOUT ?= klayout
.PHONY: layout layout-picture
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/column.py
	$(PYTHON) layout/rules.py build/gds/cell7t.gds
	$(PYTHON) layout/rules.py build/gds/column.gds
	$(PYTHON) layout/lvs_schematic.py cells/column.sp build/lvs/column.sp

layout-picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/picture.py

clean:
	rm -rf build
