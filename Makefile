PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all gmid test clean

all: gmid

gmid:
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
