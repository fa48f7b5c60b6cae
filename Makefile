PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all gmid rtl test convert betamult-op clean

all: gmid rtl

# Shortened WAKE for the transistor benches; the startup bench shows the bias settled by then
BENCH_WAKE_CLOCKS = 64

rtl: build/rtl/tb_beard_ctrl.vvp build/rtl/beard_ctrl_bench

build/rtl/beard_ctrl_bench: rtl/beard_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -P beard_ctrl.WAKE_CLOCKS=$(BENCH_WAKE_CLOCKS) -o $@ $^

build/rtl/tb_beard_ctrl.vvp: rtl/beard_ctrl.sv tests/rtl/tb_beard_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

gmid:
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

test: rtl
	$(PYTHON) -m pytest -v tests
	vvp -n build/rtl/tb_beard_ctrl.vvp | tee build/rtl/tb_beard_ctrl.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_beard_ctrl.log

# Main job: one conversion set at typical
convert: rtl
	signoff sim signoff/beard.toml convert --corner tt

# Recorded run: beta multiplier operating point at 0, 27 and 70 C
betamult-op:
	for temp in 0 27 70; do signoff sim signoff/beard.toml betamult_op --corner tt --at temp=$$temp; done | tee doc/runs/betamult_op.txt

clean:
	rm -rf build
