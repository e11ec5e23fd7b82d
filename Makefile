# ---------------------------------------------------------------- Makefile
# Tusca netlists, tests and sign-off

CELLS   := charge_amp offset_trim gain_stage core comparator clock_gen
NETDIR  := build/xschem
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: netlists test signoff channel check clean

netlists: $(CELLS:%=$(NETDIR)/%.spice)

$(NETDIR)/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETDIR) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

$(NETDIR)/core.spice: xschem/converter.sch xschem/current_dac.sch

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/tusca.toml

channel: netlists
	signoff sim signoff/tusca.toml channel --corner typical

check: netlists
	python3 -m pytest -q tests
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending
	@start=$$(date +%s); signoff run signoff/tusca.toml; status=$$?; \
	  echo "---------------------------------------------------------------- bench times"; \
	  echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	  python3 benches/times.py build/signoff/tusca; exit $$status

clean:
	rm -rf build
