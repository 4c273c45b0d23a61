PYTHON ?= python3
KIT ?= sky130
CONFIGS = cti_converter cti_mux4 cti_converter_sg13g2
STAMP = build/.installed

KITS = sky130 sg13g2
TABLES = $(foreach kit,$(KITS),build/$(kit)/gmid/index.json)
RECORDS = $(foreach kit,$(KITS),build/$(kit)/cti_converter.design.json)

.PHONY: all deps tables size views check test pytest signoff $(addprefix signoff-,$(CONFIGS)) crossing-release clean

all: check

# the package runs from the checkout, so only its pinned dependencies are installed
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c \
	  'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	   print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	@mkdir -p build && touch $@

deps: $(STAMP)

# TABLES AND SIZING
tables: $(TABLES)

build/%/gmid/index.json: $(STAMP) cti/tables.py cti/kit.py cti/kits/%.toml
	@start=$$(date +%s); \
	$(PYTHON) -m cti tables --kit $* && \
	echo "stage tables $*: $$(( $$(date +%s) - start )) s"

size: $(RECORDS)

build/%/cti_converter.design.json: build/%/gmid/index.json specs/%_converter.toml cti/sizing.py cti/budgets.py cti/spec.py cti/gmid.py
	@start=$$(date +%s); \
	$(PYTHON) -m cti size specs/$*_converter.toml && \
	echo "stage size $*: $$(( $$(date +%s) - start )) s"

# VIEWS
views: $(STAMP) $(RECORDS)
	@start=$$(date +%s); \
	$(PYTHON) -m cti build --kit $(KIT) && \
	echo "stage views: $$(( $$(date +%s) - start )) s"

# CHECK AT TT, A STAGE OF ITS OWN SO THAT A FAULT'S BUILD RUNS cti build ALONE
check: views
	@start=$$(date +%s); \
	$(PYTHON) -m cti check specs/$(KIT)_converter.toml && \
	echo "stage check: $$(( $$(date +%s) - start )) s"

# TESTS
# pytest runs beside the signoff runs, because most of it keeps one core busy at most
test: check
	@$(MAKE) --no-print-directory -j4 pytest signoff crossing-release

pytest: $(STAMP)
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q tests; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: $(addprefix signoff-,$(CONFIGS))

# each run writes its own log, printed whole once it ends so the runs do not interleave
$(addprefix signoff-,$(CONFIGS)): signoff-%:
	@mkdir -p build/ci
	@start=$$(date +%s); \
	signoff run signoff/$*.toml -v > build/ci/$*.out 2>&1; status=$$?; \
	cat build/ci/$*.out; \
	echo "stage signoff $*: $$(( $$(date +%s) - start )) s"; exit $$status

# RELEASE AT ss_cold WITH THE RESISTOR'S TEMPERATURE COEFFICIENT, WHICH SIGNOFF'S MODELS DO NOT APPLY
# It runs on the netlist that signoff has just extracted, so it waits for that run. The row misses and is listed
# in tests/misses.md, so the stage passes on that miss (exit 3) and fails when the row is met, when a figure is
# missing or when the run cannot start, as a strict expected failure would.
crossing-release: signoff-cti_converter
	@start=$$(date +%s); \
	$(PYTHON) -m cti crossings --netlist build/signoff/cti_converter/netlists/cti_converter.spice \
	  --only ss_cold_tc --benches startup --out build/crossings/release; status=$$?; \
	echo "stage crossing release: $$(( $$(date +%s) - start )) s"; \
	if [ $$status -eq 3 ]; then echo "crossing release: listed miss, see tests/misses.md"; exit 0; fi; \
	if [ $$status -eq 0 ]; then echo "crossing release: met, so its line in tests/misses.md must go"; fi; \
	exit 1

clean:
	rm -rf build
