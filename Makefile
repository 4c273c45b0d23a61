PYTHON ?= python3
KIT ?= sky130
CONFIGS = cti_converter cti_mux4 cti_converter_sg13g2
STAMP = build/.installed

.PHONY: all deps views test pytest signoff $(addprefix signoff-,$(CONFIGS)) clean

all: views

# the package runs from the checkout, so only its pinned dependencies are installed
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c \
	  'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	   print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	@mkdir -p build && touch $@

deps: $(STAMP)

# VIEWS
views: $(STAMP)
	@start=$$(date +%s); \
	$(PYTHON) -m cti build --kit $(KIT) && \
	echo "stage views: $$(( $$(date +%s) - start )) s"

# TESTS
test: views
	@$(MAKE) --no-print-directory pytest
	@$(MAKE) --no-print-directory -j3 signoff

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

clean:
	rm -rf build
