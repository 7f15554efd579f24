# ravgm

TOOLS := ngspice magic netgen klayout xschem signoff tclsh
KIT ?= sky130

.PHONY: all tools gds netlists benches agree signoff test tables mismatch gmid-rebuild size-check size clean

all: signoff

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

include designs/ota/sky130/layout.mk

# gm/ID tables
# One rule per device and corner, so that make -j shares the cores among the
# ngspice runs. GMID_DIR=build/gmid rebuilds them beside the committed ones.
GMID_DIR ?= data/gmid
GMID_KITS := sky130 sg13g2
GMID_SOURCES := bin/ravgm lib/ravgm/kit.tcl lib/ravgm/sweep.tcl
GMID_TABLES :=

define gmid_table
$(GMID_DIR)/$(1)/$(2)_$(3).tsv: kits/$(1).tcl $(GMID_SOURCES)
	tclsh bin/ravgm sweep --kit $(1) --device $(2) --corner $(3) --out $(GMID_DIR)
GMID_TABLES += $(GMID_DIR)/$(1)/$(2)_$(3).tsv
endef

$(foreach kit,$(GMID_KITS),\
  $(foreach device,$(shell tclsh bin/ravgm kit --kit $(kit) --devices 2>/dev/null),\
    $(foreach corner,$(shell tclsh bin/ravgm kit --kit $(kit) --corners 2>/dev/null),\
      $(eval $(call gmid_table,$(kit),$(device),$(corner))))))

tables: $(GMID_TABLES)
	@test -n "$(GMID_TABLES)" || { echo "no gm/ID table is listed: bin/ravgm kit failed" >&2; exit 1; }

# Mismatch data
MISMATCH_SOURCES := bin/ravgm lib/ravgm/kit.tcl lib/ravgm/sweep.tcl lib/ravgm/mismatch.tcl

data/mismatch/%.tsv: kits/%.tcl $(MISMATCH_SOURCES)
	tclsh bin/ravgm sweep --kit $* --mismatch

mismatch: $(foreach kit,$(GMID_KITS),data/mismatch/$(kit).tsv)

# Rebuild the tables beside the committed ones, for sign-off's rebuilt check
gmid-rebuild:
	$(MAKE) GMID_DIR=build/gmid tables

# Schematics
# ravgm write makes them from each committed sizing, and xschem netlists them
# in batch into build/xschem/KIT. A missing view stops make with its name.
SCHEMATIC_KITS := sky130
SCHEMATIC_VIEWS := ota.sch ota.sym ota_cc.sch ota_cc.sym xschemrc
SCHEMATIC_SOURCES := bin/ravgm lib/ravgm/kit.tcl lib/ravgm/schematic.tcl

build/xschem/%/ota.spice: $(foreach view,$(SCHEMATIC_VIEWS),designs/ota/%/$(view)) kits/%.tcl $(SCHEMATIC_SOURCES)
	tclsh bin/ravgm netlist --kit $* --out build/xschem/$*

$(foreach view,$(SCHEMATIC_VIEWS),designs/ota/%/$(view)):
	@echo "missing $@; remake the views with tclsh bin/ravgm write --kit $*" >&2; exit 1

netlists: $(foreach kit,$(SCHEMATIC_KITS),build/xschem/$(kit)/ota.spice)

# Testbenches
# ravgm write --benches draws one per template of designs/ota/benches, and
# xschem netlists them in batch into build/benches/KIT. A missing bench
# schematic stops make with its name.
BENCH_NAMES := $(basename $(notdir $(wildcard designs/ota/benches/*.spice)))
BENCH_SOURCES := bin/ravgm lib/ravgm/kit.tcl lib/ravgm/schematic.tcl lib/ravgm/bench.tcl

define bench_netlists
$(foreach name,$(BENCH_NAMES),build/benches/$(1)/$(name).spice) &: \
  $(foreach name,$(BENCH_NAMES),designs/ota/$(1)/benches/tb_$(name).sch) designs/ota/$(1)/benches/xschemrc \
  designs/ota/$(1)/ota.sym designs/ota/$(1)/ota_cc.sym kits/$(1).tcl $(BENCH_SOURCES)
	tclsh bin/ravgm write --kit $(1) --benches --netlist build/benches/$(1)

designs/ota/$(1)/benches/%:
	@echo "missing $$@; remake the benches with tclsh bin/ravgm write --kit $(1) --benches" >&2; exit 1
endef

$(foreach kit,$(SCHEMATIC_KITS),$(eval $(call bench_netlists,$(kit))))

benches: $(foreach kit,$(SCHEMATIC_KITS),$(foreach name,$(BENCH_NAMES),build/benches/$(kit)/$(name).spice))

# Hold the predictions of a kit's sizing against its schematic at tt
agree: build/xschem/$(KIT)/ota.spice
	tclsh bin/ravgm agree --kit $(KIT)

# Judge each committed sizing again
# ravgm size exits with 3 for a refused sizing, which stands when its
# verdict is no worse than the committed one, and with 4 when it is worse.
SIZINGS := $(wildcard designs/ota/*/sizing.tcl)

size-check:
	@test -n "$(SIZINGS)" || { echo "no committed sizing to judge" >&2; exit 1; }
	@for file in $(SIZINGS); do \
	  kit=$$(basename $$(dirname $$file)); \
	  echo "size-check: $$kit"; \
	  tclsh bin/ravgm size --kit $$kit --spec designs/ota/spec.tcl --choice $$file --out build/size/$$kit; \
	  code=$$?; \
	  if [ $$code -ne 0 ] && [ $$code -ne 3 ]; then echo "size-check: $$kit failed with $$code" >&2; exit 1; fi; \
	done

# Search the grid of a kit outside CI
# JOBS workers each judge every JOBS-th candidate into build/size/KIT/part_K,
# and the merge writes the report and sizing into build/size/KIT/search.
# LIMIT keeps the first candidates of the grid. The merge exits with 3 for a
# refused sizing, which still counts as a finished search.
JOBS ?= 1
LIMIT ?=
SIZE_DIR := build/size/$(KIT)

size:
	@rm -rf $(SIZE_DIR)/part_* $(SIZE_DIR)/search
	@pids=""; folders=""; part=0; \
	while [ $$part -lt $(JOBS) ]; do \
	  tclsh bin/ravgm size --kit $(KIT) --spec designs/ota/spec.tcl --part $$part --parts $(JOBS) \
	    $(if $(LIMIT),--limit $(LIMIT)) --out $(SIZE_DIR)/part_$$part & \
	  pids="$$pids $$!"; folders="$$folders $(SIZE_DIR)/part_$$part"; part=$$((part + 1)); \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	if [ $$failed -ne 0 ]; then echo "size: a worker failed" >&2; exit 1; fi; \
	tclsh bin/ravgm size --kit $(KIT) --spec designs/ota/spec.tcl --merge "$$folders" --out $(SIZE_DIR)/search; \
	code=$$?; \
	if [ $$code -ne 0 ] && [ $$code -ne 3 ]; then echo "size: the merge failed with $$code" >&2; exit 1; fi

gds: tools build/gds/ota.gds build/gds/ota_cc.gds

signoff: gds netlists benches gmid-rebuild
	signoff run signoff/ota_$(KIT).toml

test: tools
	tclsh tests/all.tcl

clean:
	rm -rf build
