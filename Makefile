# Library, corner and cells of one run; CELLS narrows what is rebuilt, the merge takes LIB_CELLS.
LIB ?= hd
CORNER ?= tt_027C_1v80
HD_CELLS = inv_1 inv_4 nand2_2 nor3_1 a21oi_1 o21ai_1
LIB_CELLS = $($(shell echo $(LIB) | tr a-z A-Z)_CELLS)
CELLS ?= $(LIB_CELLS)
SAMPLE_CORNERS = tt_027C_1v80
VERIFY_POINTS ?= 3

SKREFF = target/release/skreff
SOURCES = $(wildcard src/*.rs) Cargo.toml Cargo.lock
comma = ,
empty =
space = $(empty) $(empty)
cell_list = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: all skreff netlists sweep lib merge libs test sta synth verify check signoff clean

all: libs

skreff: $(SKREFF)

$(SKREFF): $(SOURCES)
	cargo build --release --locked
	touch $@

netlists: $(SKREFF)
	$(SKREFF) netlist --lib $(LIB) --cells $(call cell_list,$(LIB_CELLS))

sweep: $(SKREFF)
	$(SKREFF) sweep --lib $(LIB) --corner tt --temp 27 --cells $(call cell_list,$(LIB_CELLS))

# LIBERTY
lib: $(SKREFF)
	$(SKREFF) lib --lib $(LIB) --corner $(CORNER) --cells $(call cell_list,$(CELLS)) -o build/lib
	$(MAKE) --no-print-directory merge LIB=$(LIB) CORNER=$(CORNER)

merge:
	@set -e; folder=build/lib/$(LIB)/$(CORNER); out=build/lib/$(LIB)/$(CORNER).lib; \
	files="$$folder/header.lib"; \
	for cell in $(LIB_CELLS); do files="$$files $$folder/sky130_fd_sc_$(LIB)__$$cell.lib"; done; \
	for file in $$files; do test -f $$file || { echo "merge: missing $$file" >&2; exit 1; }; done; \
	{ cat $$files; echo "}"; } > $$out.tmp && mv $$out.tmp $$out; \
	echo "merged $$out"

libs: $(SKREFF)
	for corner in $(SAMPLE_CORNERS); do $(MAKE) --no-print-directory lib LIB=hd CORNER=$$corner || exit 1; done

# CHECKS
test:
	cargo test --release --locked

sta: libs
	@mkdir -p build/sta
	sta -no_init -no_splash -exit sta/read_libs.tcl > build/sta/read_libs.txt 2>&1; status=$$?; cat build/sta/read_libs.txt; \
	test $$status -eq 0 && grep -q "^read_libs: " build/sta/read_libs.txt && ! grep -qiE "warning|error" build/sta/read_libs.txt
	sta -no_init -no_splash -exit sta/limits.tcl > build/sta/limits.txt 2>&1; status=$$?; tail -1 build/sta/limits.txt; \
	test $$status -eq 0 && grep -q "^limits: " build/sta/limits.txt

synth: libs
	@mkdir -p build/synth
	for library in build/lib/*/*.lib; do \
	  cp $$library build/synth/library.lib; \
	  echo "yosys: $$library"; \
	  TMPDIR=/tmp yosys -q -l build/synth/map.txt -s synth/map.ys || exit 1; \
	  ! grep -q "^Warning:" build/synth/map.txt || { grep "^Warning:" build/synth/map.txt; exit 1; }; \
	done

verify: libs
	for corner in $(SAMPLE_CORNERS); do \
	  $(SKREFF) verify --lib hd --corner $$corner --cells $(call cell_list,$(HD_CELLS)) --points $(VERIFY_POINTS) || exit 1; \
	done

check: test libs sta synth verify

signoff: libs
	signoff run signoff/hd.toml

clean:
	rm -rf build
