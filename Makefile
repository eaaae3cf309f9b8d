# Library, corner, netlist flavour and cells of one run; CELLS narrows what is rebuilt, the merge takes LIB_CELLS.
LIB ?= hd
CORNER ?= tt_027C_1v80
NETLIST ?= plain
HD_CELLS = inv_1 inv_4 nand2_2 nor3_1 a21oi_1 o21ai_1
HDLL_CELLS = inv_1 inv_4 nand2_2 nor3_1 a21oi_1 o21ai_1
LIBRARIES = hd hdll
LIB_CELLS = $($(shell echo $(LIB) | tr a-z A-Z)_CELLS)
CELLS ?= $(LIB_CELLS)
SAMPLE_CORNERS = tt_027C_1v80 ss_n40C_1v44 ff_100C_1v95
AUTOMOTIVE_CORNERS = tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80 ss_n40C_1v60 ss_027C_1v60 ss_125C_1v60 ff_n40C_1v95 ff_027C_1v95 ff_125C_1v95
# automotive corners that no kit ships tables for, held to ngspice at every landing
AUTOMOTIVE_VERIFY_CORNERS = ss_125C_1v60 ff_n40C_1v95
ALL_CORNERS = $(SAMPLE_CORNERS) $(filter-out $(SAMPLE_CORNERS),$(AUTOMOTIVE_CORNERS))
# the extracted flavour is written at the tt corners only, where the kits' tables can judge it
EXTRACTED_CORNERS = tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80
EXTRACTED_VERIFY_CORNERS = tt_027C_1v80
# corners where only compare solves the extracted netlists; verify draws its points on the plain library's grid
EXTRACTED_GRID_CORNERS = ss_125C_1v60 ff_n40C_1v95
CONFIGURATIONS = hd hdll hd_automotive hdll_automotive hd_extracted hdll_extracted
VERIFY_POINTS ?= 3

SKREFF = target/release/skreff
SOURCES = $(shell find src -name '*.rs') Cargo.toml Cargo.lock
comma = ,
# build folder of a library in its flavour: hd, hd_extracted
LIB_NAME = $(LIB)$(if $(filter extracted,$(NETLIST)),_extracted)
empty =
space = $(empty) $(empty)
cell_list = $(subst $(space),$(comma),$(strip $(1)))
# check builds the libraries once, then runs the steps after it without remaking them
LIBS_FIRST ?= libraries
timed = start=$$(date +%s); $(MAKE) --no-print-directory $(1) LIBS_FIRST=; status=$$?; \
	echo "=== make $(1): $$(( $$(date +%s) - start )) s"; test $$status -eq 0

.PHONY: all skreff netlists extracted sweep lib merge libs automotive libraries test sta synth verify release-verify tables fit fit-check taper-check compare-check kit-error compare bench profile check signoff clean

all: libs

skreff: $(SKREFF)

$(SKREFF): $(SOURCES)
	cargo build --release --locked
	touch $@

netlists: $(SKREFF)
	$(SKREFF) netlist --lib $(LIB) --netlist $(NETLIST) --cells $(call cell_list,$(LIB_CELLS))

# the kits' layouts extracted with their capacitance by signoff, about 2 s a library
extracted:
	for lib in $(LIBRARIES); do \
	  cells=$$(for cell in $(HD_CELLS); do printf 'sky130_fd_sc_%s__%s ' $$lib $$cell; done); \
	  signoff extract signoff/$${lib}_extracted.toml $$cells --to build/extracted/$$lib || exit 1; \
	done

# the sample corners by name and the nine automotive corners as processes and temperatures,
# one ngspice process per process corner, for both flavours (compare solves the extracted one everywhere)
sweep: $(SKREFF) extracted
	$(SKREFF) sweep --lib $(call cell_list,$(LIBRARIES)) --corner $(call cell_list,$(SAMPLE_CORNERS) tt ss ff) --temp -40,27,125
	$(SKREFF) sweep --netlist extracted --lib $(call cell_list,$(LIBRARIES)) --corner $(call cell_list,$(SAMPLE_CORNERS) tt ss ff) --temp -40,27,125

# LIBERTY
lib: $(SKREFF)
	$(SKREFF) lib --lib $(LIB) --netlist $(NETLIST) --corner $(CORNER) --cells $(call cell_list,$(CELLS)) -o build/lib
	$(MAKE) --no-print-directory merge LIB=$(LIB) NETLIST=$(NETLIST) CORNER=$(CORNER)

merge:
	@set -e; folder=build/lib/$(LIB_NAME)/$(CORNER); out=build/lib/$(LIB_NAME)/$(CORNER).lib; \
	files="$$folder/header.lib"; \
	for cell in $(LIB_CELLS); do files="$$files $$folder/sky130_fd_sc_$(LIB)__$$cell.lib"; done; \
	for file in $$files; do test -f $$file || { echo "merge: missing $$file" >&2; exit 1; }; done; \
	{ cat $$files; echo "}"; } > $$out.tmp && mv $$out.tmp $$out; \
	echo "merged $$out"

# each library at a list of corners, in a flavour (plain unless given)
build_libraries = for lib in $(LIBRARIES); do for corner in $(1); do \
	  $(MAKE) --no-print-directory lib LIB=$$lib CORNER=$$corner NETLIST=$(or $(2),plain) || exit 1; \
	done; done

libs: sweep
	$(call build_libraries,$(SAMPLE_CORNERS))

automotive: sweep
	$(call build_libraries,$(AUTOMOTIVE_CORNERS))

# both sets, tt_027C_1v80 once, and the extracted flavour at tt: the 28 library-corners that
# check and the sign-off judge
libraries: sweep
	$(call build_libraries,$(ALL_CORNERS))
	$(call build_libraries,$(EXTRACTED_CORNERS),extracted)

# CHECKS
test:
	cargo test --release --locked

sta: $(LIBS_FIRST)
	@mkdir -p build/sta
	sta -no_init -no_splash -exit sta/read_libs.tcl > build/sta/read_libs.txt 2>&1; status=$$?; cat build/sta/read_libs.txt; \
	test $$status -eq 0 && grep -q "^read_libs: " build/sta/read_libs.txt && ! grep -qiE "warning|error" build/sta/read_libs.txt
	@rm -f build/sta/limits.txt; set -e; for library in build/lib/*/*.lib; do \
	  LIMITS_LIBRARY=$$library sta -no_init -no_splash -exit sta/limits.tcl > build/sta/limits_run.txt 2>&1 || { cat build/sta/limits_run.txt; exit 1; }; \
	  cat build/sta/limits_run.txt >> build/sta/limits.txt; \
	  grep "^limits: " build/sta/limits_run.txt || { cat build/sta/limits_run.txt; exit 1; }; \
	done

synth: $(LIBS_FIRST)
	@mkdir -p build/synth
	for library in build/lib/*/*.lib; do \
	  cp $$library build/synth/library.lib; \
	  echo "yosys: $$library"; \
	  TMPDIR=/tmp yosys -q -l build/synth/map.txt -s synth/map.ys || exit 1; \
	  ! grep -q "^Warning:" build/synth/map.txt || { grep "^Warning:" build/synth/map.txt; exit 1; }; \
	done

# the chapter's delay models at the three tt temperatures
fit: $(SKREFF)
	$(SKREFF) fit $(call cell_list,$(LIBRARIES))

# the effort gate: each library's g, p and s predict ngspice at h = 2, 6 and 9 and behind lead fanouts 2 and 6, both libraries at once
fit-check: $(SKREFF)
	$(MAKE) --no-print-directory -j2 $(addprefix fit-check-,$(LIBRARIES))

fit-check-%: $(SKREFF)
	$(SKREFF) fit $* --check

# optimum tapering against chains of inv_1, the gate at tt_027C_1v80; reads the effort CSVs of fit-check
taper-check: $(SKREFF)
	$(SKREFF) taper --load 600 --check

# the twin margin's second source: ngspice on both twins of one arc at a cold and a hot corner
compare-check: $(SKREFF)
	$(SKREFF) compare --check

# the table-lookup score of reports/tables.md
tables: sweep
	$(SKREFF) tables --lib $(call cell_list,$(LIBRARIES)) --corner $(call cell_list,$(SAMPLE_CORNERS))

# libraries and corners in parallel: each ngspice deck runs on one core
VERIFY_RUNS = $(foreach lib,$(LIBRARIES),$(addprefix verify-$(lib)-,$(SAMPLE_CORNERS) $(AUTOMOTIVE_VERIFY_CORNERS)) $(addprefix verify-paths-$(lib)-,$(SAMPLE_CORNERS)) $(addprefix verify-extracted-$(lib)-,$(EXTRACTED_VERIFY_CORNERS)) $(addprefix verify-grid-$(lib)-,$(EXTRACTED_GRID_CORNERS)))

verify: $(LIBS_FIRST)
	$(MAKE) --no-print-directory -j3 $(VERIFY_RUNS)

verify-hd-%: $(SKREFF)
	$(SKREFF) verify --lib hd --corner $* --cells $(call cell_list,$(HD_CELLS)) --points $(VERIFY_POINTS)

verify-hdll-%: $(SKREFF)
	$(SKREFF) verify --lib hdll --corner $* --cells $(call cell_list,$(HDLL_CELLS)) --points $(VERIFY_POINTS)

verify-extracted-hd-%: $(SKREFF)
	$(SKREFF) verify --lib hd --netlist extracted --corner $* --cells $(call cell_list,$(HD_CELLS)) --points $(VERIFY_POINTS)

verify-extracted-hdll-%: $(SKREFF)
	$(SKREFF) verify --lib hdll --netlist extracted --corner $* --cells $(call cell_list,$(HDLL_CELLS)) --points $(VERIFY_POINTS)

verify-grid-hd-%: $(SKREFF)
	$(SKREFF) verify --lib hd --netlist extracted --corner $* --cells $(call cell_list,$(HD_CELLS)) --points $(VERIFY_POINTS) --liberty build/lib/hd/$*.lib --grid-only

verify-grid-hdll-%: $(SKREFF)
	$(SKREFF) verify --lib hdll --netlist extracted --corner $* --cells $(call cell_list,$(HDLL_CELLS)) --points $(VERIFY_POINTS) --liberty build/lib/hdll/$*.lib --grid-only

verify-paths-hd-%: $(SKREFF)
	$(SKREFF) verify --paths --lib hd --corner $*

verify-paths-hdll-%: $(SKREFF)
	$(SKREFF) verify --paths --lib hdll --corner $*

# ten points per arc, edge and side state, as a release runs them; its reports are committed
RELEASE_RUNS = $(foreach lib,$(LIBRARIES),$(addprefix release-verify-$(lib)-,$(ALL_CORNERS)))

release-verify: $(LIBS_FIRST)
	$(MAKE) --no-print-directory -j3 $(RELEASE_RUNS)

release-verify-hd-%: $(SKREFF)
	$(SKREFF) verify --lib hd --corner $* --cells $(call cell_list,$(HD_CELLS)) --points 10 --reports reports/release

release-verify-hdll-%: $(SKREFF)
	$(SKREFF) verify --lib hdll --corner $* --cells $(call cell_list,$(HDLL_CELLS)) --points 10 --reports reports/release

# BENCHMARK
# solver against ngspice on the same points, three ways one after another; never part of check
BENCH_POINTS ?= 104
BENCH_BEFORE = reports/benchmark_before.csv
BENCH_LIBERTY = build/lib/hd/tt_027C_1v80.lib
BENCH_CPU ?=

bench: $(SKREFF)
	test -f $(BENCH_LIBERTY) || $(MAKE) --no-print-directory lib LIB=hd CORNER=tt_027C_1v80
	$(if $(BENCH_CPU),taskset -c $(BENCH_CPU)) $(SKREFF) bench --points $(BENCH_POINTS) $(if $(wildcard $(BENCH_BEFORE)),--before $(BENCH_BEFORE))

# PROFILE
# instruction counts of one cell's library build on one thread, by valgrind's callgrind
PROFILE_LIB ?= hd
PROFILE_CORNER ?= tt_125C_1v80
PROFILE_CELL ?= nand2_2

profile: $(SKREFF)
	command -v valgrind > /dev/null || { apt-get update -q && apt-get install -y -q --no-install-recommends valgrind; }
	@mkdir -p build/profile
	RAYON_NUM_THREADS=1 valgrind --tool=callgrind --callgrind-out-file=build/profile/callgrind.out \
	  $(SKREFF) lib --lib $(PROFILE_LIB) --corner $(PROFILE_CORNER) --cells $(PROFILE_CELL) -o build/profile/lib
	callgrind_annotate --inclusive=no build/profile/callgrind.out | sed -n '/file:function/,+25p'

# signoff's reference comparison as histograms; reads build/signoff, so it runs after the sign-off
kit-error: $(SKREFF)
	$(SKREFF) kit-error --lib $(call cell_list,$(LIBRARIES))

# hd against hdll at the nine automotive corners, banded by the kits' margins; reads the effort CSVs of fit-check
compare: $(SKREFF)
	$(SKREFF) compare

check:
	@$(call timed,test)
	@$(call timed,libraries)
	@$(call timed,sta)
	@$(call timed,synth)
	@$(call timed,verify)
	@$(call timed,fit-check)
	@$(call timed,taper-check)
	@$(call timed,compare-check)

signoff: libraries
	for name in $(CONFIGURATIONS); do signoff run signoff/$$name.toml || exit 1; done

clean:
	rm -rf build
