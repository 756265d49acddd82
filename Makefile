# SIECAR make targets. signoff runs every simulation; these targets only
# choose what it runs.

CONFIG := signoff/siecar.toml
SIGNOFF := signoff
TCLSH := tclsh
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DECKS := tuning settling stability dnl startup

.PHONY: typ corners cal check test logic clean

# MAIN JOB
typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

corners:
	$(SIGNOFF) sim $(CONFIG) $(DECKS) pattern --corner $(CORNERS)

cal:
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNERS)

logic:
	$(TCLSH) scripts/logic.tcl build/logic

# TESTS AND SIGN-OFF
test:
	$(TCLSH) tests/all.tcl

check: test
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
