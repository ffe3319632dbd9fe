# ocaclk7 make targets. `make test` is the project's test command; `make loop` runs the main job,
# the closed loop at the typical corner; `make signoff` is the sign-off (its last line decides).
# Every run writes under build/ (ignored by git); the plots under doc/ are made from those runs.

PYTHON ?= python3
CORNER ?= tt
CORNERS = tt ss ff

SOURCE ?= make tables, build/tables

.PHONY: all deps tables ring-check test vco vcomm vco_ends startup loop model pump duty logic flow loop-full signoff pending plots clean case-% wire2 area flicker supply half half-plot

all: test

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# The project's own tests: its measuring code, the behavioural loop, the divider's count.
test:
	$(PYTHON) -m pytest -q tests

# One bench at one corner, as signoff runs it (while designing); `logic` has no corners.
vco vcomm vco_ends startup loop model pump duty half:
	signoff sim signoff/ocaclk7.toml $@ --corner $(CORNER) --out build/sim-$@-$(CORNER)

logic:
	signoff sim signoff/ocaclk7.toml logic --out build/sim-logic

# The logic's place and route: the stock OpenROAD flow on asap7 (flow/), once, timing the slow and
# fast library corners itself; about 7 CPU-minutes.
flow:
	signoff sim signoff/ocaclk7.toml flow --out build/sim-flow

# The same benches by hand, with their run folders kept under build/runs/ for plots.
build/runs/vco-%/done:
	$(PYTHON) benches/measure.py vco --corner $* --dir build/runs/vco-$* | tee build/runs/vco-$*.txt
	touch $@

build/runs/loop-%/done:
	$(PYTHON) benches/measure.py loop --corner $* --dir build/runs/loop-$* | tee build/runs/loop-$*.txt
	touch $@

# The whole transistor loop (every block on transistors, settling from the 100 ps step), for its
# run time against DR-11's 30 minutes; a long run, recorded in the README.
loop-full:
	$(PYTHON) benches/measure.py loop-full --corner $(CORNER) --dir build/runs/loopfull-$(CORNER) | tee build/runs/loopfull-$(CORNER).txt

# A deck of tests/cases/ run by hand at one corner, after the corner's header:
#   make case-mmd_count CORNER=ss     (the divider's count at N = 12..20, about 10 minutes)
#   make case-div2_stopped CORNER=ff  (div2 holding with its clock stopped, at 125 C, seconds)
case-%:
	$(PYTHON) benches/corners.py $(CORNER) build/cases/$*-$(CORNER) > /dev/null
	printf '* ocaclk7 case %s at corner %s\n.include header.spice\n.include $(CURDIR)/tests/cases/%s.sp\n.end\n' $* $(CORNER) $* > build/cases/$*-$(CORNER)/deck.sp
	cd build/cases/$*-$(CORNER) && SPICE_USERINIT_DIR=. ngspice -b deck.sp > run.log 2>&1; grep -E '^[a-z_0-9]+ *= ' run.log || true
	! grep -qiE 'error|aborted|too small' build/cases/$*-$(CORNER)/run.log

# The pump table and end stops of the logic (rtl/ocaclk7_tables.svh, generated, committed) and fb_clk's
# period in flow/constraints.sdc (its generated lines): the vco bench at tt, ss and ff (the band tables,
# the ring's top), the model bench's parameter files at tt, ss and ff (hold's level, the pump unit) and at
# each corner's temperature and supply ends (the loop gains the table must serve), on today's cells. The
# model benches read the table they regenerate only for their loop figures, not for the parameters used
# here. About 90 CPU-minutes; rerun after any change to the ring, bias or pump.
ENDS = $(foreach c,$(CORNERS),$(foreach t,-40.0 125.0,$(foreach v,0.665 0.735,build/tables/model-ends-$(c)/spec/model/$(c)_temp_$(t)_vdd_$(v)/ocaclk7_params.svh)))
tables:
	for c in $(CORNERS); do mkdir -p build/tables/vco-$$c && \
	  $(PYTHON) benches/measure.py vco --corner $$c --dir build/tables/vco-$$c > build/tables/vco-$$c/figures.txt || exit 1; done
	for c in $(CORNERS); do $(PYTHON) benches/measure.py model --corner $$c --dir build/tables/model-$$c > build/tables-model-$$c.txt || exit 1; done
	for c in $(CORNERS); do signoff sim signoff/ocaclk7.toml model --corner $$c --at temp=-40,125 --at vdd=0.665,0.735 \
	  --out build/tables/model-ends-$$c > build/tables-model-ends-$$c.txt || exit 1; done
	$(PYTHON) model/icp_table.py --vco tt=build/tables/vco-tt --vco ss=build/tables/vco-ss --vco ff=build/tables/vco-ff \
	  --tt-params build/tables/model-tt/ocaclk7_params.svh \
	  --corner-params build/tables/model-ss/ocaclk7_params.svh --corner-params build/tables/model-ff/ocaclk7_params.svh \
	  $(foreach f,$(ENDS),--crossing-params $(f)) --source "$(SOURCE)"

# The band table against a ring left to settle: band 0 at 0.20 V of each corner's table (make tables)
# run again for 60 ns (benches/ringcheck.py); about 2 CPU-minutes a corner, recorded in
# doc/notes/vco-ring-settling.md.
ring-check:
	for c in $(CORNERS); do $(PYTHON) benches/ringcheck.py --corner $$c --table build/tables/vco-$$c/vco_table.csv \
	  --dir build/ringcheck-$$c | tee build/ringcheck-$$c.txt || exit 1; done

# The ring's supply pushing at 5 GHz and the jitter per mV rms of white supply noise through the loop
# at N = 20 (model/supply.py), at tt, ss and ff; about 3 CPU-minutes, recorded in doc/datasheet.md.
supply:
	$(PYTHON) model/supply.py --corners $(CORNERS) --dir build/supply --out build/supply/table.md

# The area estimate (doc/area.md, generated, never gated): devices, metal capacitors and the logic's cells.
area:
	$(PYTHON) model/area.py --out doc/area.md > /dev/null

plots: build/runs/vco-tt/done build/runs/loop-tt/done
	$(PYTHON) doc/tools/plots.py build/runs doc

# doc/half_enable.png alone from the half bench's run at tt, named by RUN:
#   make half CORNER=tt, then  make half-plot RUN="..."
RUN_DIR ?= build/sim-half-tt/spec/half/tt
half-plot:
	$(PYTHON) doc/tools/plots.py --half $(RUN_DIR) --run "$(RUN)" doc

signoff:
	signoff run signoff/ocaclk7.toml

# The datasheet's tables (doc/datasheet.md, between its markers) and plots from a sign-off run's folder,
# named by RUN: make signoff, then  make datasheet RUN="the CI run of commit X (date)"
.PHONY: datasheet
RUN ?=
datasheet:
	$(PYTHON) doc/tools/datasheet.py build/signoff/ocaclk7 --run "$(RUN)"
	$(PYTHON) doc/tools/plots.py --signoff build/signoff/ocaclk7 --run "$(RUN)" doc

# The doubled-wire-load study: the whole sign-off, every corner, with signoff/wire2.sp in place of
# wire1.sp, in its own folder. A long sweep outside CI (its results are in doc/wire-loads.md);
# its verdict is printed, not acted on, since it judges the doubled loads against the same list.
wire2:
	mkdir -p build
	-signoff run signoff/ocaclk7.toml -D wire=wire2 --out build/signoff/ocaclk7-wire2 | tee build/wire2.txt

# The model bench at ss and tt on a copy of the kit's card with NOIA, NOIB and NOIC ten times
# BSIM-CMG's defaults (benches/flicker.py); outside CI, about 5 CPU-minutes a corner (doc/flicker.md).
flicker:
	$(PYTHON) benches/flicker.py --corners ss tt --scale 10 --out build/flicker

pending:
	@cat signoff/pending

clean:
	rm -rf build
