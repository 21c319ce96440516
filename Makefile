# Nagrin channel
PYTHON ?= python3
CONFIG := signoff/nagrin.toml
CORNERS := typ slow_cold fast_hot
BENCHES := function enc inl undershoot preamp_pm shaper_pm replica_pm testcap power
PRINT_PENDING = echo "signoff/pending:"; cat signoff/pending

.PHONY: typical test deps npn-table tests signoff pending corners lock other-order

# main job: every bench at the typical corner
typical: deps
	@status=0; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typ || status=1; done; exit $$status

# CI: build, unit tests, the whole sign-off, the pending list
test: deps npn-table tests signoff

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install --quiet -r requirements.txt

npn-table:
	$(PYTHON) -m nagrin.npn_table --nx 10 --out build/npn
	$(PYTHON) -m nagrin.enc_opt build/npn

tests:
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; $(PRINT_PENDING); exit $$status

pending:
	@$(PRINT_PENDING)

# every bench at every corner, one at a time, while designing
corners: deps
	@status=0; for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || status=1; done; done; exit $$status

# the supply ramp with iref present first, at each corner (outside CI)
other-order: deps
	@for corner in $(CORNERS); do signoff sim $(CONFIG) function_iref_first --corner $$corner || exit 1; done

# copy the locked limits from the shared tree (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .
