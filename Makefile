# ain_pad: ESD-protected analog input pad on SKY130

CONFIG := signoff/ain_pad.toml
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml signoff/cells.toml signoff/dio_cells.toml,$(wildcard signoff/*.toml))
BENCHES := zap_ps zap_ns zap_ds modes hold powerup step leak zap_fast pad_cap \
  hbm_source hbm_ps hbm_ns hbm_ds pin_to_pin powered
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LEAVES := rc_detector trigger_inverter clamp_unit primary_diodes secondary_guard
DIO_LEAVES := output_driver input_receiver
SETUP := build/setup.done

.PHONY: all setup signoff test unit bench corners crossings layout model records dio_share datasheet clean FORCE

all: signoff

# tools and Python packages
$(SETUP): requirements.txt
	@for tool in ngspice signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A" >&2; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "missing klayout module in $(KLAYOUT_PYTHON)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(SETUP)

# the lock's corners for the drawn blocks' configurations (committed, generated)
signoff/corners.toml: signoff/ain_pad.limits.toml signoff/corners.py
	$(PYTHON) signoff/corners.py > $@

# drawn blocks, one klayout.db script each
build/layout/%.gds: layout/%.py layout/layers.py | $(SETUP)
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/$*.py $@

# the assembled cell places the drawn leaves and writes its LEF beside its GDS
build/layout/ain_pad.gds build/layout/ain_pad.lef &: layout/ain_pad.py layout/lef.py layout/layers.py \
    $(foreach cell,$(LEAVES),build/layout/$(cell).gds)
	$(KLAYOUT_PYTHON) layout/ain_pad.py build/layout/ain_pad.gds

# dio_pad places the same floorplan through layout/ain_pad.py, with its driver and receiver
build/layout/dio_pad.gds build/layout/dio_pad.lef &: layout/dio_pad.py layout/ain_pad.py layout/lef.py \
    layout/layers.py $(foreach cell,$(LEAVES) $(DIO_LEAVES),build/layout/$(cell).gds)
	$(KLAYOUT_PYTHON) layout/dio_pad.py build/layout/dio_pad.gds

# their LVS views, the connections of cells/ with the lumps shorted
build/lvs/%.spice: layout/lvs_view.py $(wildcard cells/*.spice)
	@mkdir -p build/lvs
	$(PYTHON) layout/lvs_view.py $@ $*

layout: $(foreach cell,$(LEAVES) $(DIO_LEAVES),build/layout/$(cell).gds) \
    build/layout/ain_pad.lef build/layout/dio_pad.lef build/lvs/ain_pad.spice build/lvs/dio_pad.spice

# sign-off of the whole cell
signoff: $(SETUP) layout
	signoff run $(CONFIG)

# own measurement tests, then every configuration
unit: $(SETUP)
	$(PYTHON) -m pytest -q tests records doc

# Configurations run CONFIG_JOBS at a time, each into a log of its own, and
# the logs are printed in order once all have ended.
CONFIG_JOBS ?= 3
CONFIG_LOGS := $(patsubst signoff/%.toml,build/configs/%.log,$(CONFIGS))

build/configs/%.log: FORCE
	@mkdir -p build/configs
	@signoff run signoff/$*.toml > $@ 2>&1; echo $$? > build/configs/$*.status

test: unit layout signoff/corners.toml
	@rm -rf build/configs
	@$(MAKE) --no-print-directory -j$(CONFIG_JOBS) $(CONFIG_LOGS)
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  cat build/configs/$$name.log; test "$$(cat build/configs/$$name.status)" = 0 || status=1; done; exit $$status

FORCE:

# one bench at one corner, e.g. make bench BENCH=hold CORNER=ff_cold
BENCH ?= zap_ps
CORNER ?= tt
bench: $(SETUP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench at every corner, on the extracted core or with VIEW=schematic;
# corners of one bench run in turn because signoff sim empties the bench's
# run folder each time
VIEW ?= extracted
VIEW_FLAG := $(if $(filter schematic,$(VIEW)),--schematic,)
CORNER_RUNS := $(foreach bench,$(BENCHES),build/corners/$(VIEW)/$(bench).txt)

build/corners/$(VIEW)/%.txt: $(SETUP) layout
	@mkdir -p build/corners/$(VIEW)
	@rm -f $@
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $* --corner $$corner $(VIEW_FLAG) >> $@ 2>&1 || echo "$* $$corner: run failed" >> $@; done

corners: $(CORNER_RUNS)
	@grep -h "^[a-z_]* [a-z_]*\( [a-z0-9=. ]*\)\?: " $(CORNER_RUNS) | grep -v mismatch | tee build/corners/$(VIEW)/summary.txt

# the model bench at every corner, for the datasheet (outside CI); its curves
# and fits go to build/model/CORNER and its figures to build/model/figures.txt
model: $(SETUP) layout
	@rm -rf build/model && mkdir -p build/model
	@status=0; for corner in $(CORNERS); do \
	  mkdir -p build/model/$$corner; \
	  if signoff sim $(CONFIG) model --corner $$corner > build/model/$$corner/run.log 2>&1; then \
	    cp build/signoff/ain_pad.sim.model/spec/model/$$corner/*.csv \
	      build/signoff/ain_pad.sim.model/spec/model/$$corner/command.log build/model/$$corner/; \
	  else echo "model $$corner: run failed" >> build/model/figures.txt; status=1; fi; \
	  grep "^model $$corner:" build/model/$$corner/run.log >> build/model/figures.txt || status=1; \
	done; cat build/model/figures.txt; exit $$status

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; the table goes to doc/crossings.rst
crossings: $(SETUP) layout
	-signoff run crossings/crossings.toml > build/crossings.log 2>&1
	tail -3 build/crossings.log
	$(PYTHON) crossings/table.py build/signoff/crossings/spec/values.csv build/crossings.log > doc/crossings.rst

# datasheet curves, core picture and tables, from the outputs of make test,
# make model and make records in DATASHEET_BUILD. They take long, so none is
# run here.
DATASHEET_BUILD ?= build

datasheet: $(SETUP) layout
	$(PYTHON) doc/figures.py $(DATASHEET_BUILD) doc
	$(KLAYOUT_PYTHON) layout/pictures.py core $(LEAVES) ain_pad $(DIO_LEAVES) dio_pad
	$(PYTHON) doc/tables.py $(DATASHEET_BUILD)

# transistor records of the whole cell for the datasheet, outside CI; tables
# in build/records and the summary in records/summary.csv. RECORDS_JOBS bounds
# the ngspice runs at once, because the machine is shared.
RECORDS_JOBS ?= 3

records: $(SETUP) layout signoff/corners.toml
	$(PYTHON) records/run.py --jobs $(RECORDS_JOBS)

# the drivers' share of dio_pad's zaps with the final stage's well lumps in
# place and shorted, at every corner, for the design notes (outside CI); the
# first line of each run goes to build/dio_share/share.txt
DIO_SHARE := zap_ps zap_ns zap_ps_shorted zap_ns_shorted

dio_share: $(SETUP) layout
	@mkdir -p build/dio_share && rm -f build/dio_share/share.txt
	@status=0; for bench in $(DIO_SHARE); do for corner in $(CORNERS); do \
	  if signoff sim records/dio_share.toml $$bench --corner $$corner > build/dio_share/$$bench.$$corner.txt 2>&1; \
	  then head -1 build/dio_share/$$bench.$$corner.txt >> build/dio_share/share.txt; \
	  else echo "$$bench $$corner: run failed" >> build/dio_share/share.txt; status=1; fi; done; done; \
	  grep -o "^[a-z_]* [a-z_]*:\|driver_share_pct_[a-z]*_[a-z]*=[0-9.]*" build/dio_share/share.txt; exit $$status
