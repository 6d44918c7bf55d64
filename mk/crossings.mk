# Block testbenches at the crossings that the locked corners leave out, outside CI
#
# The runs go one at a time, each on one thread, in build/crossings. CROSSING_BENCHES picks
# testbenches by deck name, and the table in doc/crossings.rst then holds only those.

CROSSING_BENCHES ?=

.PHONY: crossings

crossings:
	python3 scripts/crossings.py $(CROSSING_BENCHES)
