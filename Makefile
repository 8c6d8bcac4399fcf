PDK_ROOT ?= /opt/pdk
# the machine may set PDK to another kit; the decks and .spiceinit need this one
override PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG = signoff/sar_adc.toml

# The cell list is the [library] list of the configuration. It is read on first
# use only, so that set-up can install tclsh before anything needs it.
CELLS = $(eval CELLS := $$(read_cells))$(CELLS)
read_cells = $(shell tclsh tools/cells.tcl $(CONFIG))$(if $(filter 0,$(.SHELLSTATUS)),,$(error tools/cells.tcl cannot give the cell list of $(CONFIG)))
GDS = $(CELLS:%=build/gds/%.gds)

# step name, command: runs it, prints its exit code and time, and sets status to 1 on failure
step = start=$$(date +%s); $(2); result=$$?; \
	echo "step $(1): exit $$result after $$(( $$(date +%s) - start )) s"; \
	[ $$result -eq 0 ] || status=1

.PHONY: all setup layout test unit signoff integration study results bench-search bench-linearity clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup
	@$(MAKE) --no-print-directory layout

setup:
	bash tools/setup.sh

layout: $$(GDS)

# Magic exits 0 when its script stops on an error. The generator prints the
# marker just before it quits, and only that line shows that it ran to the end.
build/gds/%.gds: layout/%.tcl cells/%.spice layout/common.tcl layout/strongarm.tcl
	mkdir -p build/gds build/mag/$*
	rm -f $@
	@echo "magic layout/$*.tcl"
	@cd build/mag/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || ! grep -qx 'generated $*' magic.log || [ ! -s $(CURDIR)/$@ ]; then \
		tail -20 magic.log; \
		rm -f $(CURDIR)/$@; \
		echo "layout/$*.tcl did not run to its end (Magic exit $$status), see build/mag/$*/magic.log" >&2; \
		exit 1; \
	fi

# signoff runs whatever the unit tests gave; set-up must work for anything to start
test:
	@status=0; \
	$(call step,setup,bash tools/setup.sh); \
	if [ $$status -ne 0 ]; then \
		echo "make test: set-up failed, so the layouts, unit tests and signoff run are not started" >&2; \
		exit 1; \
	fi; \
	$(call step,layout,$(MAKE) --no-print-directory layout); \
	$(call step,unit,tclsh tests/all.tcl); \
	$(call step,signoff,signoff run $(CONFIG)); \
	exit $$status

unit:
	tclsh tests/all.tcl

signoff: layout
	signoff run $(CONFIG)

# Sizing study of the late comparator on its schematic, decks and table in
# build/integration. run.sha256 records its inputs and its table, and is written
# last, so that the results script can tell a finished study from a changed one.
INTEGRATION_INPUTS = cells/comparator_late.spice signoff/sar_adc.limits.toml \
	tools/integration.tcl lib/coirra/integration.tcl lib/coirra/config.tcl
INTEGRATION_RECORD = build/integration/run.sha256

integration:
	rm -f $(INTEGRATION_RECORD)
	@$(MAKE) --no-print-directory $(INTEGRATION_RECORD)

$(INTEGRATION_RECORD): $(INTEGRATION_INPUTS)
	mkdir -p build/integration
	rm -f $@ $@.part
	sha256sum $(INTEGRATION_INPUTS) > $@.part
	tclsh tools/integration.tcl
	sha256sum build/integration/integration.tsv >> $@.part
	mv $@.part $@

# Unit and switch-over study of the behavioural converter, its seeds spread over
# JOBS worker processes, with tables in build/study and the chosen unit in
# cells/cdac_study.tsv. run.sha256 records its inputs and outputs and is written last.
JOBS ?= $(shell nproc)
STUDY_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech
STUDY_INPUTS = tools/study.tcl lib/coirra/study.tcl lib/coirra/convert.tcl lib/coirra/search.tcl \
	lib/coirra/budget.tcl lib/coirra/config.tcl signoff/sar_adc.toml signoff/sar_adc.limits.toml \
	$(STUDY_KIT)/ngspice/models/cornerCAP.lib $(STUDY_KIT)/ngspice/models/capacitors_mod.lib \
	$(STUDY_KIT)/ngspice/models/capacitors_mod_mismatch.lib \
	$(STUDY_KIT)/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
STUDY_RECORD = build/study/run.sha256

study:
	@$(MAKE) --no-print-directory --always-make $(STUDY_RECORD)

# JOBS is checked before the record is touched, and a failed step removes the .part.
$(STUDY_RECORD): $(STUDY_INPUTS)
	@case '$(JOBS)' in ''|0*|*[!0-9]*) echo "JOBS '$(JOBS)' is not a whole number from 1" >&2; exit 1;; esac
	mkdir -p build/study
	rm -f $@ $@.part
	sha256sum $(STUDY_INPUTS) > $@.part && \
	tclsh tools/study.tcl --jobs $(JOBS) && \
	sha256sum build/study/candidates.tsv build/study/seeds.tsv cells/cdac_study.tsv >> $@.part && \
	mv $@.part $@ || { rm -f $@.part; exit 1; }

# Tables of the documents, from the last signoff run, the integration study, the
# unit study, the weight engine and the reference tables. A study is run when its
# record is missing or older than its inputs. The signoff run is never started from here.
results: $(INTEGRATION_RECORD) $(STUDY_RECORD)
	tclsh tools/results.tcl doc/comparator_late.md doc/weight_engine.md doc/reference_tables.md \
		doc/study_weights.md

# benchmark of the weight search, written into doc/performance.md
bench-search:
	tclsh tools/bench_search.tcl

# benchmark of one 10-bit linearity run, written into doc/performance.md
bench-linearity:
	tclsh tools/bench_linearity.tcl

clean:
	rm -rf build
