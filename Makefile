# ------------------------------------------------------------------------
# Makefile  Set-up, main job and tests
# ------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
CORNER  := tt_025C_1v80
JOBS    ?= $(shell nproc)

# The package always runs from this tree (python -m), so a patched copy runs its own code.
RUN     := $(VENV)/bin/python -m fanload
PYTEST  := $(VENV)/bin/python -m pytest -q

.PHONY: venv lib verify findings confirm drive ceff ring paths check clean

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/done

lib: venv
	$(RUN) lib --corner $(CORNER) --jobs $(JOBS)

verify: venv
	$(RUN) verify --corner $(CORNER) --jobs $(JOBS)

# Findings against the kit; compare exits 1 when it has some, which is not a failure here.
findings: venv
	$(RUN) compare --rst doc/findings.rst || [ $$? -eq 1 ]

# Every arc and non-arc vector of the compare list in ngspice; exit 1 on a finding.
confirm: venv
	$(RUN) confirm --rst doc/confirm.rst --jobs $(JOBS)

# On-resistance, load fit and width contrast of every cell and the study inverter.
drive: venv
	$(RUN) drive --rst doc/drive.rst --jobs $(JOBS)

# Ceff of every arc edge on the whole shielding sweep against direct ngspice runs and OpenSTA; reads the
# library of make lib. doc/ceff.rst names the SHA-256 of the Ceff sources, and a unit test fails when they
# change, so this runs again with every change to the method.
ceff: venv
	$(RUN) ceff --sweep --sta --rst doc/ceff.rst --jobs $(JOBS)

# Rings of fanload.toml from the library of make lib against ngspice; exit 1 when a period misses 10 %.
ring: venv
	$(RUN) ring --rst doc/ring.rst --jobs $(JOBS)

# Chains of fanload.toml in ngspice, fanload and two OpenSTA sessions from the library of make lib; exit 1 when a
# gated path delay misses 10 %.
paths: venv
	$(RUN) paths --rst doc/paths.rst --jobs $(JOBS)

# Unit tests first, confirmation and drive, then the library that the Ceff sample, the ngspice and tool tests
# and signoff read. The Ceff sample of fanload.toml runs here with its OpenSTA column, whose sessions are the
# read check of every SPEF and Verilog written, the rings, whose periods are timed paths gated at 10 %, and
# every chain at every wire set, whose OpenSTA sessions read every SDF written; the document tests compare
# build/ring.rst and build/paths.rst with doc/.
check: venv
	$(PYTEST) -m "not ngspice and not tools"
	$(RUN) confirm --rst build/confirm.rst --jobs $(JOBS)
	$(RUN) drive --rst build/drive.rst --jobs $(JOBS)
	$(MAKE) lib
	$(MAKE) verify
	$(RUN) ceff --sample --sta --jobs $(JOBS)
	$(RUN) ring --rst build/ring.rst --jobs $(JOBS)
	$(RUN) paths --rst build/paths.rst --jobs $(JOBS)
	$(PYTEST) -m "ngspice or tools"
	signoff run signoff/fanload.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
