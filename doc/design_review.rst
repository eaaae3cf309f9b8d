Design review
=============

Before design work, three readers who had no part in the plan read it, each hunting one kind
of failure: ordinary operation, limits and mode changes, and budgets. Findings 1 to 9 are
theirs. Findings 10 to 15 came up while the first cells were built and change the plan;
findings 16 to 18 are the cases of a second reading of the plan. Findings 19 to 23 are the
second review's, of the changed plan (fits at three temperatures, per-edge pin capacitance,
the timed-path gate, the pending rule). Findings 24 and 25 came up when hdll was built, finding 26 with the timed paths,
findings 27 to 31 with ``skreff fit``, findings 32 to 34 with its effort gate, finding 35 with the last read of the change, findings 36 to 40 with the solver speed work and finding 41 with the automotive corners. Finding 42 is finding 15 of the review of the changed parts (2026-12-20), entered with the work that fixes it, findings 43 and 44 are its findings 16 and 17, entered with ``skreff compare``, and findings 45 and 46 are its findings 18 and 19, entered with ``skreff taper``. Finding 47 came with the source layout in stage folders. Finding 48 is finding 27 of the review of the extracted flavour, the slope-aware fit and the per-edge capacitance (2026-12-20), entered with the band repair of ``skreff compare``, and findings 49 to 51 are its findings 28 to 30, entered with the extracted netlists. Findings 52 to 54 came up while the extracted flavour was built. Finding 55 is finding 26 of the review of the extracted flavour, the slope-aware fit and the per-edge capacitance, entered with the slope-aware fit. Finding 56 came up with the short timed paths and finding 57 with the longer ones. The figures of rows 10 to 15
come from runs at tt_027C_1v80 on 2026-12-19, before each fix; each row names its command.
Each row names the test or run that covers it. A row whose
test comes with later work says which part brings it, and that part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 26 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Vsb axis too narrow
     - At ff_100C_1v95 nand2_2 (A=1, B=0) holds its stack node at 1.64 V, nor3_1's pfet
       stack nodes sit 1.56 to 1.60 V below VPB, and a 10 ps edge into 0.5 fF overshoots a rail
       by 0.41 V; a 0 to 1.3 V axis leaves the grid at the DC start.
     - high
     - Vsb planes from -0.5 to 2.0 V by 0.5 V; the top plane moved to 2.3 V with finding 24.
     - Arcs of all six cells of both libraries in signoff at the three sample corners;
       tests/corners.rs (the DC start of every side state of every arc of the twelve cells
       inside the grid at ff_100C_1v95 and ss_n40C_1v44; every arc at 10 ps and 0.5 fF at ff_100C_1v95 within
       0.2 V of the grid, 0.133 V at most, hdll o21ai_1 A2-Y rise; see also finding 24).
   * - 2
     - Bilinear device lookup misses 1%
     - Bilinear Id at 0.05 V is 5 to 10% off near threshold and at low Vds; linear blending
       across Vsb planes is 6 to 7% off.
     - high
     - Monotone bicubic Hermite in Vgs and Vds, planes blended at constant overdrive; the
       table error is a score, the solver's delay error against ngspice the gate.
     - tests/table.rs (off grid in both axes, last interval, derivatives against finite
       differences); tests/liberty.rs for the bilinear Liberty lookup; reports/tables.md
       (``make tables``, 2026-12-19) misses the 1% target: Id worst 2.3 to 9.9% over
       the devices of both libraries, each worst point near threshold and between two Vsb
       planes; Qd and Qs worst 0.7 to 2.5% at low Vds; Qg 0.3 to 0.8%. The solver's delay gate holds at all three
       corners.
   * - 3
     - Liberty header keeps the kit's conditions
     - A library at ss_n40C_1v44 would state 1.8 V and 25 C and fail signoff's liberty check
       at every corner.
     - high
     - Copy only units, thresholds and derate; conditions, nom values and voltage_map from the
       corner.
     - tests/liberty.rs (header at ss_n40C_1v44, 1.44 V, -40 C); signoff liberty at
       tt_027C_1v80.
   * - 4
     - Twin comparison gives hdll a sharper edge
     - At one index slew hdll's edge is 0.75 times hd's; the verdict flips on 10 of 26
       arc-edges of the kits' tt tables.
     - high
     - Compare at one physical 20-80% edge; report real slews.
     - tests/compare.rs (one 100 ps edge is an index slew of 100 ps in hd and 133.3 ps in
       hdll; the ramp gives the physical edge back; the second source refuses a derate put on
       the wrong library and the index slew taken as the physical edge).
   * - 5
     - The inv_4 fault is undone by its own build
     - make lib re-extracted the netlist and wrote l=0.15 back.
     - medium
     - A present netlist copy is never overwritten without --force; the fault's build remakes
       one cell.
     - The inv_4_pfet_length_doubled fault in signoff/hd.toml, whose build sweeps the
       1.00/0.30 pfet after the edit; tests/netlist.rs (no overwrite without force).
   * - 6
     - skreff sim fails from a clean checkout
     - The first command needs netlists and tables that only netlist and sweep make.
     - medium
     - sim, lib and verify extract and sweep on demand and say so.
     - tests/cells.rs runs skreff sim in an empty build folder.
   * - 7
     - CI overruns 60 minutes
     - Faults, verify model loads, library build and effort prediction were left out of the
       budget.
     - high
     - Faults in hd.toml only, one-cell builds; one ngspice process per library and corner
       in verify; 3 points in CI.
     - .ci/run prints each stage's wall time.
   * - 8
     - Index refinement cannot converge near zero
     - A midpoint near 0 ps is never within 1% of itself; a +4.5% solver passes verify while
       its between point fails signoff.
     - medium
     - Refine where the midpoint misses by 1% or 0.5 ps, worst interval first, 13 points at
       most; solver target 3% or 1.5 ps.
     - tests/refine.rs (a table that crosses zero, worst interval first in both orders);
       the verify report counts misses of the 3% or 1.5 ps target.
   * - 9
     - A temperature loop can run at one temperature
     - A reset restores the deck's temperature; tables at 27 and -40 C came out equal.
     - medium
     - No reset in the sweep deck; every analysis' temperature is read from ngspice's log.
     - tests/sweep.rs (a log with the wrong temperature fails; tables at 27 and -40 C differ).
   * - 10
     - BSIM4 reports intrinsic charges only
     - ngspice's qg, qd and qs leave out the overlap and junction charges, and give a pfet's
       charges in its mirrored frame. ``skreff sim inv_1 --arc A:Y --slew 40p --load 12f``
       came out 11% fast on rise and fall against the same edge in ngspice, and at 0.5 fF the
       solver found a negative node capacitance and failed its first step.
     - high
     - The sweep also saves cgdo, cgso, capbd and cgbo, integrates them on the 0.05 V sweep
       grid into overlap and junction charges, and adds them to the terminal charges; pfet
       charges keep their sign.
     - make verify (all six cells at tt_027C_1v80, median error 0.16%); signoff arcs.
   * - 11
     - The drain current holds junction and gmin leakage
     - i(Vd) is not zero at Vds = 0, so the orientation swap jumped by a few pA and nor3_1's
       floating stack nodes never met the 1 pA residual. With the channel current alone,
       o21ai_1's a_109_297# (A1=1, A2=0) settled at 0.006 V against 0.474 V in an ngspice
       ``op``, and ``skreff verify --points 3`` found the B1 rise slew 3.6 ps (9.5%) slow.
     - high
     - Channel current from BSIM4's id; the drain and source junction currents (ibd, gmin
       included) as a curve of the terminal-to-bulk voltage.
     - make verify (o21ai_1 B1-Y); signoff arcs of o21ai_1 and nor3_1.
   * - 12
     - Vgs axis from -1.5 V too short
     - nor3_1's pfet stack discharged to 0 V under a gate at VPWR sees Vgs = -VDD; the DC
       start in ``skreff lib --cells nor3_1`` left the grid by 0.29 V. At ff, 1.95 V and the
       0.41 V overshoot of finding 1 put Vgs at -2.36 V.
     - high
     - Vgs axes start with -2.4, -1.6, -0.8, -0.4 V (same point count and file size).
     - Arcs of nor3_1, a21oi_1 and o21ai_1 at the three sample corners; the DC-start test of
       tests/corners.rs at ff_100C_1v95 and ss_n40C_1v44.
   * - 13
     - gmin to ground strands pfet stacks
     - At 1 mS to ground nor3_1's pfet stack sat far off the grid and Newton did not converge.
     - medium
     - gmin stepping holds each node to its logic-level guess; the last stage, 1e-12 S to
       ground, is the one the transient keeps.
     - Truth tables of all six cells (tests/cells.rs against the kit's functions).
   * - 14
     - ABC cannot map onto this library as planned
     - With two cells ABC refuses the library (fewer than three cell classes); without a
       buffer its default script crashes (status 11); and it asserts when a table's index is
       longer than its template's.
     - medium
     - All six cells in the library; synth/map.ys maps with map and topo only; the header
       declares a template for every table shape from 7 to 13 points an axis.
     - make synth.
   * - 15
     - Refinement does not look at cell centres
     - In ``signoff run signoff/hd.toml`` the between point for nor3_1 A-Y rise slew (757 ps,
       0.78 fF) was 5.2% off before
       findings 10 and 11 were fixed; the refinement checked midpoints on grid lines only, so
       an error that shows only inside a cell was never refined.
     - low
     - Cell centres are checked too, and a centre's miss counts for the axis whose edge
       midpoints around that cell miss more.
     - tests/refine.rs (a bump seen only at one cell's centre adds a point); signoff's
       between items.
   * - 16
     - The twin verdict can be reversed by missing parasitics
     - Plain netlists run 4.7% fast against the kits in hd and 8.9% in hdll at tt; an arc
       of 100 ps against 102 ps would be named the wrong way round.
     - high
     - compare must call the verdict undecided where the margin is within what the missing
       parasitics can move it. The first fix, the difference of the two libraries' median
       errors, did not hold (finding 48), and the band of each arc and edge against the kits'
       own margins replaced it.
     - See finding 48.
   * - 17
     - The effort gate checks 27 C and one input per cell only
     - g and p are reported for every input at -40, 27 and 125 C, but fit --check would
       predict 72 of the 468 figures.
     - high
     - fit --check for every input pin at the three temperatures.
     - Not built yet: the rule stands in the row skreff:command:fit of signoff/pending.
   * - 18
     - No load or slew limits in the Liberty
     - Without max_capacitance and max_transition OpenSTA extrapolates past the tables and
       reports nothing.
     - medium
     - max_capacitance on each output, the smallest load over arcs, edges and side states
       at which the output slew reaches 1.5 ns with a 1.5 ns input; max_transition 1.5 ns on
       every signal pin.
     - sta/limits.tcl in make check (violations at 3 and 1.05 times the limit, none at 0.9);
       tests/cells.rs checks the limit against an ngspice transient.
   * - 19
     - An ideal step cannot be solved
     - A step moves inv_1's output through its gate-drain overlap at once, above the 2%-of-VDD
       step limit for any step size; a zero-length ramp gives a zero first step.
     - high
     - A step as a breakpoint with a charge-conserving jump, exempt from the 2% rule once;
       ngspice gets a 1 fs edge.
     - tests/solver.rs (a step into an RC against its closed form; a step through a coupling
       capacitance that jumps by the charge share and then settles; a 0.9 V jump taken at
       once while later steps keep the 2% limit); tests/step.rs (inv_1 at 5 fF against
       ngspice, the 0.5 fF case a listed miss, finding 27); fit's step cross-checks in
       reports/fit_LIB.md.
   * - 20
     - The effort gate can stand on the pending list with CI green
     - .ci/run rejects only verify, accuracy, arcs and reference rows, so a fit row with a miss
       passes.
     - high
     - Once the effort gate is built no skreff:command:fit row may stand; ``fit --check``
       exits non-zero on a miss that is not listed.
     - ``skreff pending`` (src/checks/pending.rs), which .ci/run calls, refuses skreff:command:fit
       (tests/cases/pending/skreff_command_fit.txt); tests/effort.rs (an unlisted miss, a
       stale row and a tau miss fail the gate).
   * - 21
     - A wrong tau passes every check
     - The predicted delay tau(gh + p) does not depend on tau, so a doubled tau halves g and
       p unseen.
     - high
     - tau is held to ngspice by the inv_1 chain's slope (d9 - d2)/7 within 5%; g of inv_1 is
       1 by definition, because tau is the mean of its two slopes.
     - ``fit --check`` (the slope and FO4 columns of reports/effort_LIB.md); tests/effort.rs
       (inv_1's mean g is 1, a doubled tau halves g, a slope just past 5% fails).
   * - 22
     - Per-edge pin capacitance has no check
     - With rise_capacitance and fall_capacitance both equal to the slow-swing figure, an
       inv_1 driving nand2_2's A came out 11.6% slow in OpenSTA against the same stage inside
       an ngspice chain (``skreff verify --paths --lib hd --corner tt_027C_1v80``, path_a),
       and a swap of the two edge values would pass every gate.
     - medium
     - verify measures the charge over the pin's own edge in ngspice at every unseen point and
       at the edge rule's point (middle kit slew, middle initial load), within 3% or 0.1 fF.
       The rule's values cut that stage's error to 4.8%, but they left the receiving stages'
       errors, which come from the chain's non-ramp waveforms, uncancelled: every path came
       out faster, and hdll path_c at ss_n40C_1v44 missed 10% (-12.0%). Since finding 57 each
       edge is written as its delay-matched capacitance and held to ngspice's.
     - ``make verify`` (the delay-matched section and the edge capacitance columns of
       reports/accuracy_LIB_CORNER.md; the slow-swing columns of reports/paths_LIB_CORNER.md);
       tests/verify.rs, tests/matched.rs.
   * - 23
     - The 0.7 factor depends on which loads are chosen
     - tpd/(Reff CL) on inv_1 spreads 6 times over the index.
     - medium
     - The factor is the slope of tpd against Reff CL over the five loads, 1 to 8 times
       inv_1's input capacitance; tpd/(Reff(CL + CD)) is given beside it as its range.
     - The 0.7 factor section of reports/fit_LIB.md, with inv_1's step and matched-ramp
       delays at four times its input capacitance against ngspice in its cross-checks;
       tests/fit.rs (the slope recovered from delays made with it).
   * - 24
     - Vsb planes stop at 2.0 V
     - At ff_100C_1v95 a 10 ps edge into 0.5 fF pulls hdll nor3_1's lower pfet stack node to
       -0.25 V, 2.2 V from its well: ``skreff lib --lib hdll --corner ff_100C_1v95`` failed,
       the solution 0.201 V past the grid.
     - high
     - Vsb planes at -0.5, 0, 0.5, 1.0, 1.6 and 2.3 V, the same count and file size; the
       table format word moved to skreff-table-2 so that old tables are swept again.
     - tests/corners.rs (every arc of the six cells of both libraries at 10 ps and 0.5 fF at
       ff_100C_1v95 within 0.2 V of the grid; DC starts inside it at ff and ss); hdll arcs in
       signoff at ff_100C_1v95.
   * - 25
     - Extrapolated derivatives left out the cross slope
     - Past one edge of a surface the value followed the edge's slope, but the derivative
       along the other axis stayed the edge's, so Newton saw a Jacobian that did not match
       the value. tests/table.rs's blend-derivative test failed once the top Vsb plane moved
       and a lookup shifted past Vgs = 2.4 V.
     - medium
     - The edge's cross slope enters the value and both derivatives outside the grid.
     - tests/table.rs (derivatives against central differences past each edge and past a
       corner, continuity at the corner's edges).
   * - 26
     - A stage inside a chain is not the stage of its table
     - Each table is made with a straight ramp at the input, but inside a chain the input is
       the previous stage's curved waveform. ``skreff verify --paths`` finds single stages 10
       to 26% off ngspice (hdll inv_4 after a21oi_1's falling output at ss_n40C_1v44, -26%),
       of both signs, while every path stays within 6%.
     - low
     - NLDM has no input waveform shape. The tables are made behind a measured driver
       waveform since finding 57; the stage errors are reported beside each path.
     - The stage tables of reports/paths_LIB_CORNER.md.
   * - 27
     - A step into a small load leaves the table grid
     - The step's overlap and channel charge push inv_1's output about 1 V past its rail at
       0.5 fF, past the Vds and Vsb axes: ``skreff sim inv_1 --arc A:Y --slew 0p --load 0.5f``
       stops 0.505 V past the grid at 10 fs; 1.5 fF is the smallest load that solves.
     - low
     - None: the run stops with an error naming cell, arc and time, never a number. Wider
       axes do not fit the 50 KB table limit. The fit's loads start at inv_1's own input
       capacitance (2.06 fF at tt_027C_1v80), inside the grid.
     - tests/step.rs (the 0.5 fF comparison with ngspice stays in as a listed miss; the error
       is asserted).
   * - 28
     - The output's terminal charge is not what a driver sees
     - CD taken as the charge on the output's own device terminals came out 12 to 54% under
       ngspice for stacked cells (nor3_1 with A=1: 1.48 against 3.22 fF; ``skreff fit hd
       --corner tt_027C_1v80``, 2026-12-20), because the charge
       of internal nodes that follow the output through conducting devices is drawn through
       the output too. A slow ramp on the output in ngspice measured the stack's current
       instead, hundreds of femtofarads.
     - medium
     - CD is the low-frequency capacitance at the output with the inputs held, from the
       solver's Jacobians at 20 Gauss-Legendre biases (internal nodes eliminated), and
       ngspice measures the same figure by AC analysis at 1 MHz at the same biases.
     - Fit's CD cross-checks (two input states of every cell, each corner) in
       reports/fit_LIB.md; tests/fit.rs runs them for inv_1.
   * - 29
     - Sessions of one process share a sweep folder
     - ``skreff fit hd`` solves its three temperatures at once; each swept the sizing pair's
       pfets into build/runs/sweep_tt_PID, and one read another's output: "ngspice wrote no
       build/runs/sweep_tt_23718/sweep_125C_0.txt".
     - medium
     - A session sweeps in a folder named after its corner (sweep_tt_125C_1v80_PID).
     - ``skreff fit hd,hdll`` at the three tt temperatures.
   * - 30
     - A NaN reached the table lookup
     - ``skreff sim inv_1 --arc A:Y --slew 0p --load 5f`` panicked (exit 101): the zero-length
       ramp gave a NaN, and the lookup unwrapped a failed comparison.
     - high
     - The lookup refuses a bias that is not finite; a voltage, charge or current that is not
       finite stops the solver at once with the time, and the caller adds cell and arc.
     - tests/table.rs (a NaN and an infinity handed to the lookup); tests/solver.rs (a NaN
       drive in the transient and in the DC start).
   * - 31
     - The linear delay model does not fit the index
     - Over the kit's seven slews and seven loads the least-squares plane of eqs 4.19 and 4.20
       misses the solver by up to 226 ps (hd inv_1 rise at tt_027C_1v80; ``skreff fit
       hd,hdll``, 2026-12-20), most points past 5% or 2 ps: the delay is not linear in the
       input slew at small loads.
     - low
     - None: the model is reported with its residuals and never used for timing, which the
       NLDM tables carry.
     - The linear model section of reports/fit_LIB.md.
   * - 32
     - A straight line per edge misses at h = 9
     - In a chain of its own kind one edge's delay bends up with h and the other's down, so each
       edge's line from h = 1, 3, 4 and 5 misses at h = 9: hd nor3_1 C rise by -6.3% at
       tt_n40C_1v80 while the mean of both edges is off by -5.0%, and inv_1 by -4.7% and -0.7%
       per edge against -3.2% for the mean at tt_027C_1v80 (``skreff fit hd --check``).
     - medium
     - The gate holds the chapter's average delay (eq 4.9) from the mean g and p; the per-edge
       predictions are reported beside it as a score. A pin whose mean misses stands on
       signoff/pending by name.
     - ``make fit-check`` (reports/effort_LIB.md); tests/effort.rs (the pairing of edges into
       means, the bound just past and inside).
   * - 33
     - The chain's start sets the stage's input edge
     - With the stage under test driven straight from a stage whose input is the 100 ps source
       ramp, that driver's edge is too slow at h = 1 and too fast at h = 9: inv_1's predictions
       at h = 9 missed by -6.4% (rise) and +4.5% (fall). A driver held at fanout 4 bent the
       other way (+13.4% fall). Both from ``skreff fit hd --check --corner tt_027C_1v80 --cells
       inv_1,nand2_2``, 2026-12-20.
     - medium
     - Two lead stages at the same fanout before the stage under test, so that its input edge
       is that of its own kind at that fanout.
     - tests/effort.rs (the chain's stages and loads); ``make fit-check``.
   * - 34
     - Full copies as lead-stage loads make ngspice slow
     - With h - 1 copies of the cell on every lead stage, one transient of every chain of hd at
       tt_027C_1v80 took 581 s of ngspice (687 s as one circuit a cell, sourced in turn; both
       ``skreff fit hd --check --corner tt_027C_1v80``, 2026-12-20), about 35 minutes for six
       library-temperature runs on two cores.
     - high
     - A lead stage drives the next stage and h - 1 pin capacitances, lumped; the stage under
       test still drives h copies. The same run takes 219 s, and the solver's chains are the same
       circuits.
     - .ci/run's fit-check stage time.
   * - 35
     - A step after time zero was taken early
     - The step that lands on a later driven step solved its end with the input already at its
       new level, so the jump started from the wrong charge. Every step of the fits falls at
       time zero, where the DC start holds the old level, so no figure changed; a test of a step
       5 ps in failed against the charge share before the fix.
     - low
     - The trapezoidal step solves the left limit of its end; the jump follows.
     - tests/solver.rs (a step 5 ps in jumps by the charge share).
   * - 36
     - The coefficient form rounds the table's own values
     - With the 16 power coefficients of a cell summed at u = 1 or v = 1, a surface read at a
       node of its last line gave 2.499999999999999 where the table holds 2.5
       (tests/table.rs, surface exact at grid points, failed once the form was in place). A
       bucket index rounded at a bucket's edge can also name the neighbouring interval.
     - low
     - The last line of either axis is read in the node form, which holds the table exactly;
       the bucket's interval is checked against the axis and moved by one where rounding put
       it in the neighbour.
     - tests/table.rs (the coefficient form against the node form off the grid, in the last
       intervals, outside and a hair either side of every node, on the kit's axes and on an
       uneven axis whose nodes miss the bucket grid; the surface exact at every node).
   * - 37
     - A DC start could be reused on another circuit
     - The start of an arc and side state is kept per output and input vector; a key that
       named the wrong vector would integrate from a state that is not DC for the circuit and
       give a delay with no error.
     - medium
     - A transient from a given start refuses it when any residual current of the circuit at
       time zero is 1 pA or more, the DC convergence bound.
     - tests/solver.rs (a start off the DC point is refused; a transient from the DC point
       repeats the one that solves its own start, point for point).
   * - 38
     - Threads solving one DC start made the work counts vary
     - Two runs of ``skreff lib --lib hd --corner tt_125C_1v80`` reported 5 733 441 and
       5 733 356 Newton iterations with the same Liberty, because several threads solved the
       same start before one was kept (2026-12-20).
     - low
     - The start is solved while its table is locked, so each is solved once.
     - Two runs of the same command gave the same counts (5 733 310 each, 2026-12-20).
   * - 39
     - A predicted Newton start moves the answer within Newton's tolerance
     - Starting each step on the line (later the parabola) through the last points changed
       the written Liberty of hd at tt_125C_1v80 by up to 0.016% (nor3_1, 0.42537 against
       0.42544 ns) against the writing before, where the fill, lookup and LU changes had left
       it the same to the last digit.
     - low
     - Accepted: the step still meets the same convergence rule. A cell written before the
       speed work is kept as the reference.
     - tests/speed.rs (a21oi_1 at tt_027C_1v80 within 0.1% of its writing before the speed
       work at every number); tests/solver.rs (a step from a predicted start lands within the
       convergence rule of the step from the last point).
   * - 40
     - The benchmark's ngspice loop carries idle cells
     - The loop's deck holds all six cells, so about 80% of its analysis time goes to the
       five that do not switch (378 ms a point in the loop against 75 ms on the one-cell decks
       of the per-process runs, ``make bench``, 2026-12-20), which makes the solver look faster
       than it is. Sourcing one
       deck per cell into the same process loads the models again each time: in a trial run
       outside the bench, on 2026-12-20, the second and third decks took 26 s and 60 s to load,
       more than the idle cells cost over the whole set.
     - medium
     - reports/benchmark.md gives ngspice's analysis time on the one-cell decks of the
       per-process runs beside the two asked-for ratios, and says which is the nearest match
       to the solver's own work.
     - reports/benchmark.md (``make bench``).
   * - 41
     - A terminal's charge jumped where its device turns round
     - ``skreff lib --lib hd --corner ss_n40C_1v60`` stopped at o21ai_1 B1-Y, falling input,
       466.53 ps and 2.610 fF: "step at 777.543 ps cut 8 times without convergence". With
       A1 = A2 = 1 the node a_109_297# sits between two off pfets at Y's voltage (1.0708 V), so
       the pfet between them sits at Vds = 0, where the solver turns it and a terminal's charge
       passes from the qd surface to the qs surface. The pfet tables hold the two up to 4.9e-20 C
       apart on that line, and Newton flipped between two points 40 µV apart with residuals of
       plus and minus 6 µA at a 7.4 fs step. A shorter step only raises the residual, which is the
       charge jump over the step, so every cut failed.
     - high
     - The lookup holds the mean of qd and qs on the Vds = 0 line of every plane, so a
       terminal's charge is continuous where the device turns. No limit, tolerance or step rule
       changed, and the table files keep the swept values.
     - tests/table.rs (qd and qs meet at Vds = 0 on a table whose two surfaces differ there, a
       terminal's charge across the swap within 1e-23 C for both polarities, the mean taken on
       that line alone); tests/automotive.rs (the point that stopped, every side state and both
       edges, against ngspice within 5% or 2 ps); signoff's arcs of both libraries at the nine
       automotive corners.
   * - 42
     - verify did not check the capacitance that the Liberty writes
     - verify held the charge tables' capacitance per side state and the own-edge charge to
       ngspice, but never read the capacitance, rise_capacitance and fall_capacitance of the
       written Liberty. A writer that put another figure in rise_capacitance or
       fall_capacitance (a bug, or the own-edge rule of skreff:liberty:edge_capacitance switched
       on before it passes) would have passed every gate. A delay-matched rule would also differ
       from the own-edge charge by more than 0.1 fF on a 2 fF pin, so holding it to that charge
       could never pass.
     - medium
     - verify reads the three attributes of every input pin from the merged Liberty, in its
       capacitive_load_unit; a missing or unreadable one is an error. The written capacitance
       must hold ngspice's largest slow rise and, apart, its largest slow fall over the pin's
       side states within 3% or 0.1 fF; rise_capacitance and fall_capacitance must each hold
       ngspice's delay-matched capacitance of that edge (finding 57). Either miss fails verify.
       The own-edge charge keeps its own section and bound.
     - tests/verify.rs (rise and fall unlike each other and unlike capacitance pass, an edge
       figure just past 3% fails on either edge both ways, swapped edges fail, a capacitance just past 3% and a small pin just
       past 0.1 fF fail while just inside passes, the largest side state picked in both orders, a
       pin without rise_capacitance and a garbled number fail); tests/liberty.rs; the Written
       capacitance section of reports/accuracy_LIB_CORNER.md (``make verify``).
   * - 43
     - A new gate could stand on the pending list with CI green
     - The taper gate and the twin margin's second source were not in make check, and ``skreff
       pending`` refused only verify, fit, paths and accuracy rows and the arcs and reference
       items. A taper chain that missed ngspice by 7% could have stood as
       skreff:command:taper, or under any new key, and CI would have passed.
     - high
     - The second source runs in make check (``make compare-check``) and fails CI on a miss.
       ``skreff pending`` takes an allow-list: a skreff:command:X row while X is not among the
       binary's commands, NAME:* while signoff/NAME.toml does not exist, signoff's own
       NAME:liberty:CELL/CORNER/present, the named model misses skreff:effort:LIB/CELL/PIN and
       skreff:liberty:edge_capacitance, skreff:liberty:GROUP for a Liberty group the writer
       does not write yet (leakage_power, internal_power), and a tool: row of an existing
       configuration's other signoff checks. Every other key fails, arcs and reference items
       even with a tool: reason. The taper gate came with ``skreff taper`` and runs in make check
       (``make taper-check``); a skreff:command:taper row is refused since.
     - tests/pending.rs with one case per allowed and refused form in tests/cases/pending, a
       taper row with a measured miss and a skreff:command:taper row among the refused; the
       binary's command list against the allow-list's; the Liberty writer's output against the
       list of groups not yet written.
   * - 44
     - Two libraries could share one reference CSV
     - Checked, and not a fault: signoff writes build/signoff/NAME/models/reference.CORNER.csv
       under each configuration's own name (hd, hdll, hd_automotive, hdll_automotive), so no run
       overwrites another library's.
     - none
     - The kit-error step still reads a library's CSVs only from its own two configurations
       and refuses a row whose cell is not of that library as garbled. compare no longer reads
       them (finding 48).
     - tests/kit_error.rs (an hdll row in an hd CSV).
   * - 45
     - ``--load 600`` could be read three ways
     - Taken as 600 fF, the chapter's x becomes 292 for hd's inv_1 at tt_027C_1v80 (2.058 fF)
       and ln x / ln f falls from 5.55 to 4.93 stages; taken as a bare SPICE value it is 600 F. A chain
       sized round(f^k) from k = 1 has no reference inverter, so its last stage sees a fanout of
       1 instead of f.
     - medium
     - ``--load`` is the chapter's x, the load over inv_1's input capacitance as our Liberty at
       that corner writes it (its capacitance attribute in the header's capacitive_load_unit).
       Stage k of an N-stage chain is round(f^k) for k = 0 to N - 1 with f = x^(1/N), so stage 0
       is inv_1 itself (1, 4, 13, 46, 167 at N = 5). The report prints the capacitance used and
       the load in fF for every setting; a load of 1 or less is said to need no buffer and runs
       no chain.
     - tests/taper.rs (the sizes at N = 5 and N = 1, the capacitance read in the library's
       unit, a load of 1 and of 0.5, the report's N = 5 row); the first table of reports/taper.md
       (``make taper-check``).
   * - 46
     - A wider W is another transistor
     - sky130's nfet_01v8 at L = 0.15 µm is binned by width, so a stage scaled by W falls into
       another model bin and is not the scaled inv_1 that the solver runs. ngspice also ignores
       ``m`` on an X instance of the kit's cell subcircuit.
     - medium
     - Every stage keeps inv_1's devices and W and multiplies their ``m`` by its size, in the
       solver and in the flat chain that ngspice runs (each device card carries its own
       ``m``). In ngspice, m = 4 on the devices and four copies of inv_1 in parallel give the same
       delay into 80 fF (89.057 ps both, tt_027C_1v80), and the load-dependent delay of m = 4 is
       3.963 times smaller than that of m = 1 (3.970 on the solver), from ``cargo test --release
       --test taper stage_of_m -- --nocapture`` at tt_027C_1v80 on 2026-12-20.
     - tests/taper.rs (a stage of m = 4 against m = 1, the slope of delay over 20 and 80 fF,
       within 10% of four in ngspice and on the solver, and m = 4 against four parallel copies
       within 1%; the flat chain keeps every device's key and scales only m).
   * - 47
     - Two stages used each other
     - netlist.rs took write_atomic from table.rs while table.rs took Polarity from netlist.rs,
       so the cell and tables stages could not be read or changed apart, and 24 modules in one
       folder hid the order of the stages.
     - low
     - src/ holds one folder per stage (cell, tables, solver, chapter, checks; liberty is one
       module, main sits on top), and write_atomic lives in files.rs beside units and rng, which
       every stage uses. These uses of a later stage by an earlier one remain: kit, characterise
       and refine use the Liberty reader and writer, because the kit's header is Liberty; fit,
       effort, compare and taper run their ngspice decks through verify's helpers; compare reads
       the pending list, and since finding 48 the kits' tables through the Liberty reader. Moving those is a change of its own.
     - Commit 8cc5360 changes no result: ``cargo test --release --locked`` passes the same 461
       tests with one ignored, and ``skreff lib`` for hd and hdll at tt_027C_1v80 and hd at
       ss_n40C_1v44 wrote the same 21 files byte for byte before and after (2026-12-20).
   * - 48
     - The twin band took the two edges as cancelling
     - On the plain netlists at tt, hdll's rising outputs are 15.9% fast against its kit and
       hd's 1.4%, while on the falling outputs hd is 11.6% fast and hdll 0.5% slow. A band of
       4.05 points from the two libraries' median errors over both edges left 6 of the 13
       decided verdicts at tt_027C_1v80 with the sign opposite to the kits' own margins at the
       same physical point, and all 13 rising edges undecided, which the kits give to hd by
       7.7 to 18.2 points.
     - high
     - ``skreff compare`` also solves ss_n40C_1v44 and ff_100C_1v95 and reads both kits'
       cell_rise and cell_fall tables at the three corners that both ship (tt_025C_1v80 for
       tt_027C_1v80), at the same physical edge and load: bilinear on each kit's own index,
       axes taken from the table's template, the slowest ``when`` group where a kit has
       several. The band of an arc and edge is the distance in points between our margin and
       the kits' at the shared corner of its process, and a verdict needs a margin larger than
       its band. The median-error line and its largest-difference fallback are gone.
     - tests/compare.rs (over a grid of margins a decided verdict at a shared corner has the
       kits' sign; margins in both orders, at the band and just past it; an arc a kit lacks, a
       table whose template is missing, garbled tables and a point off the kit's index fail;
       the slowest of several ``when`` groups in both orders; a template with the load axis
       first; inv_1 A-Y fall of both kits worked from the four surrounding entries). From
       ``skreff compare`` on 2026-12-20, reports/compare.md: our margins have the kits' sign for
       9, 6 and 20 of the 26 arc-edges at tt_027C_1v80, ss_n40C_1v44 and ff_100C_1v95, and
       every decided verdict there has the kits' sign.
   * - 49
     - The extracted hdll netlist differs from the CDL by more than parasitics
     - The layout extraction carries no sa, sb or sd, which move the pfet_01v8_hvt 1.00/0.18
       current by +17% and the nfet's by -6%. hdll inv_1's rise at tt -40 C, 100 ps and
       10 fF is 128.70 ps on the CDL, 145.65 ps without the stress parameters and 153.41 ps
       extracted, so the twin margin moves from -9.71% to +2.31% mostly through stress, and a
       second source on the plain netlists would miss the extracted verdict.
     - high
     - The table key keeps sa, sb and sd, so the extracted hdll devices are tables of their
       own. doc/method.md names the stress parameters beside the parasitics as what the
       flavours differ by, and reports/compare.md names both as causes of every verdict that
       the flavours give differently. The twin comparison's second source runs on the
       extracted netlists, which decide, and still on the plain ones.
     - tests/netlist.rs (both libraries' layout netlists are read with geometry on every
       device and no stress parameters); ``skreff compare --check`` in make check
       (reports/compare_check.md, both flavours); tests/compare.rs (differing verdicts listed
       in both orders, a corner missing from the extracted run fails).
   * - 50
     - The extracted flavour's CI budget did not add up
     - 22 extracted library-corners with their sign-off and verify at six library-corners
       came to 55 to 58 minutes on 2 cores.
     - high
     - The kits' ss and ff tables cannot judge the flavour (the plain ff netlist is already
       slower than the kit), so extracted libraries are written at the three tt corners only,
       signoff runs hd_extracted and hdll_extracted, and verify runs on the extracted
       netlists at tt_027C_1v80.
     - The stage times of the clean-clone CI run of commit 550641a in doc/method.md,
       Budgets: 3141 s on two cores in all, 111 s for the two extracted sign-off runs.
   * - 51
     - Wiring capacitors to the supply could be booked as grounded
     - With the same capacitors grounded, hd nand2_2 A at tt 27 C, 100 ps and 1 fF draws
       1.17 fJ more or less from VPWR on each edge than ngspice's ``integ i(vpwr)``, outside
       5% or 0.5 fJ, while every delay and the pair stay the same.
     - medium
     - The solver keeps each wiring capacitor with the two nets that the netlist names, so a
       capacitor to VPWR or VPB is one to that rail and its current can be booked there. No
       supply integral exists yet; it comes with the switching energy, which stands on
       signoff/pending as skreff:liberty:internal_power.
     - tests/solver.rs (a capacitor to VPWR or to ground loads a node alike, two capacitors
       between the same nets add, one to a driven input feeds its step through); the energy
       check comes with internal_power.
   * - 52
     - Gmin-free tables moved a floating stack node
     - With the tables swept at gmin 1e-18, the solver lost the 1e-12 S that ngspice puts
       across every junction, which signoff and verify keep at their default. hd o21ai_1's B1
       rise with A1 high and A2 low, whose pfet stack node floats, ended 3.5 ps slow on the
       plain netlist and 4.8 ps on the extracted one at tt_027C_1v80, 9% of a 52 ps slew at
       0.6 fF, and signoff failed the same arc's slews in both extracted configurations.
     - high
     - The solver adds ngspice's default gmin across every drain and source junction, in
       its own branch beside the table's junction current.
     - ``skreff verify --lib hd --corner tt_027C_1v80 --cells o21ai_1`` and the same with
       ``--netlist extracted`` (2026-12-20): that side state within 0.4 ps on both netlists;
       signoff's arcs on hd_extracted and hdll_extracted in CI.
   * - 53
     - A step could stop a sliver short of a breakpoint
     - After the gmin change hdll nand2_2's B rise at ss_n40C_1v60 (index slew 16.53 ps,
       44.55 fF) took a step that ended 1.5 attoseconds before the ramp's end. The next steps
       grew only twice a step from there, and at attoseconds the charge residual of the 1 pA
       bound lies below f64's rounding, so Newton cycled and the library build stopped.
     - high
     - A step that would leave less than itself before a breakpoint takes half the gap, and a
       step that a breakpoint cut short does not shrink the next step's proposal.
     - tests/hdll.rs (that point now solves).
   * - 54
     - signoff extract refuses two runs in one folder
     - Two tests that extracted the same cell side by side failed with signoff's "another run
       is using build/signoff/hd_extracted.extract...".
     - low
     - Every on-demand extraction gets its own work folder under build/runs (``--out``), and
       removes it when done.
     - tests/extracted.rs and tests/netlist.rs, which extract in parallel.
   * - 55
     - The input edge folded into g and p
     - With the edge at the predicted h taken from a line fitted over the same h = 1, 3, 4, 5,
       the slope term is linear in h and least squares returns the old line for any s; a convex
       curve with nor3_1 C's errors (+0.9, -2.0, -6.6% at h = 2, 6, 9) keeps them to six digits
       for s = 0 to 1.
     - high
     - Fit at h = 1, 4, 7 and 10, and take the measured 20-80% input edge as a variable,
       d = tau·(g·h + p) + s·(t_in - t_ref), fitted over the own-kind chains and over chains at
       h = 4 whose lead stages drive k = 1 and 10; check at h = 2, 6 and 9 and at k = 2 and 6 with
       the edge that the solver's chain measures. ngspice runs the chains of each cell and output
       edge on their own, with steps of an eighth of the fastest edge.
     - ``skreff fit hd --check`` and ``skreff fit hdll --check`` (``make fit-check``, 2026-12-20):
       every pin of both libraries within 5% or 2 ps at -40, 27 and 125 C, at worst hd inv_1 and
       inv_4 A at h = 2, tt_027C_1v80 (-5.00%); hd nor3_1 C at 0.84 of the bound and off
       signoff/pending; inv_1's s against ngspice's two ramps within 2.3%; tests/effort.rs.
   * - 56
     - Pin capacitance too heavy on short paths
     - OpenSTA 14.25% slow on hd ss_n40C_1v44 short paths: a switching input draws less than
       the slow swing.
     - high
     - rise and fall capacitance: mean charge over the pin's own edges, since replaced by the
       delay-matched figure (finding 57).
     - ``skreff verify --paths``, tests/cases/paths/short_*.chain (2026-12-21).
   * - 57
     - Straight-ramp tables fast inside chains
     - hdll ss_n40C_1v44 path_c with six more a21oi_1 to inv_4 pairs: OpenSTA -11.39%. A stage
       behind a cell's output is slower than behind a ramp.
     - high
     - Tables behind a measured driver waveform; per-edge delay-matched pin capacitance.
     - ``skreff verify --paths``, tests/cases/paths (2026-12-21); tests/driver.rs,
       tests/matched.rs.
