Design review of the plan
=========================

Two rounds of review were held on the plan before circuits existed. Each reader worked
concrete cases through it and reported only faults that could be shown. The table keeps the
failing case, its severity, the fix and the test or run that covers it. The latest results are
in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - N = 2P + S with P = 16 and S = 0 or 1 gives 32 and 33, so N = 31 runs at 4.125 GHz
     - high
     - P = 15 with S = 2 (N = 32) or S = 1 (N = 31)
     - divider bench (``divider.ratio_error``), loop ``count_error`` at both N
   * - R2
     - the crossover was taken for the closed-loop bandwidth; k = 0.10 peaks or leaves the
       window with corner spread
     - high
     - k = 0.08, k within 0.070 to 0.105, f_z at most f_bw/6, pump reference flat in temperature
     - loop model (not built yet)
   * - R3
     - an inverter-chain delay of 2 ns, extracted at the slow corner, closes the transfer phase
     - high
     - td = 1.6 ns from an rppd and cmim RC into a Schmitt trigger, NOR-pair gaps of about 300 ps
     - phases bench (``phit_ns`` at least 1.2 ns, ``gap_ns`` at least 0.25 ns)
   * - R4
     - 128 fine units cannot hold the 2 ms ramp after band search at Kf -30 %
     - high
     - 255 + 1 units, 21-bit saturating accumulator, 1024-cycle counts
     - tank bench; model ramps (not built yet)
   * - R5
     - a 1.5 ns linear range needs vs 0.75 V off vcm, past the rails
     - medium
     - linear range of about 0.3 ns, settling run started 0.2 ns off
     - settling run in the loop bench
   * - R6
     - the flop and the controller captured on the same edge, racing clock-to-q
     - high
     - capture on the falling reference edge, retime on the rising edge
     - bbflop bench (``clkq_ns``, ``resolved``), RTL testbench
   * - R7
     - the flop's decision delay was left out of the static-phase-error budget
     - high
     - decision delay cancelled by design, systematic at most 5 ps
     - spe bench
   * - R8
     - a 4 GHz behavioural carrier makes the settling run too long for CI
     - medium
     - phase-domain oscillator and divider that emit only feedback edges
     - loop bench run time
   * - S1
     - a change of ndiv31 while locked leaves the loop unlocked, since TRACK never returns to
       the band search and a 95 MHz step is far outside the proportional path's reach
     - high
     - return to BAND_SEARCH when ndiv31 changes, and on loss of lock unless manual is set
     - logic bench with a switch in each direction (controller not built yet)
   * - S2
     - a feedback pulse one prescaler cycle wide lets the bang-bang flop read a level that says
       "late" for most of the cycle, so TRACK entered with fb 3 ns early runs the fine code to
       its end while the model, using sign(e), locks
     - high
     - fb high for about half its period at both ratios; the model samples that level, and TRACK
       is started from phases across the whole cycle
     - divider bench (``divider.fb_duty_pct`` within 40 to 60 %); model cases (not built yet)
   * - S3
     - the sticky loss-of-lock flag is cleared by a read, but the register port has no read
       strobe, so a host that leaves addr at STATUS clears the flag on the next cycle
     - medium
     - clear the flag by writing 1 to its STATUS bit; reads leave it unchanged
     - logic bench with addr held at STATUS while lock is lost (controller not built yet)
   * - S4
     - the fine bank's binary groups used m= on a project subcircuit, which ngspice can drop
       silently, leaving a span of 8 units and 247 units of fixed capacitance missing
     - high
     - groups nested as subcircuits that each hold two of the previous one; no m= on any
       project subcircuit, the coarse bank included
     - tank bench step ratios of each bank bit in the same vco level that the loop decks use

Review of the first loop
------------------------

The first loop (every analog block as transistors, schematic, locked at tt, slow and fast) was
read as at a design review, with short runs of its benches at the crossings. The plan of the
work that follows was then read once more against the requirements (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R9
     - at ss, 1.14 V and -40 C the mid-rail switch pair of the proportional path is about
       72 kohm, so the hold pole reaches 0.89 to 0.97 and the path nearly integrates
     - high
     - the PMOS that switch Cs in n-wells on vcm, free of body effect at mid-rail, and the reset
       pairs twice as wide; complementary, with half-size dummies
     - row hold_pole: the transfer bench at -40 C and 125 C at every corner; model ramps
   * - R10
     - at slow the oscillator reaches 4.555 GHz while the divider miscounts from 4.45 GHz, so a
       search or preset in the top bands counts wrong
     - high
     - the divider counts right up to 1.05 times the highest frequency the controller can
       command at each corner, with the tuning range trimmed where needed
     - divider row with ``at`` up to that frequency; logic bench case started from the top band
   * - R11
     - the ten-cycle run's open loop drifts by up to 108 ps over nine cycles, since its preset
       code comes from the tank fit, so the correction row judged against a moving reference
     - high
     - the aim run finds the preset code, fraction included, at which the whole deck runs at
       N times fref
     - open-loop drift a cycle held within 1 ps by a project row; ten-cycle correction printed
       beside the model's and held within 30 %
   * - R12
     - two documentation folders, results from several runs, hand-run scripts with their own
       corner tables, the bench harness under model/, and a ``make lock`` that needs a manual
       install first
     - medium
     - one doc/ folder, one results table from one named run, benches only through
       ``signoff sim``, the harness under benches/, model/ for the loop model, make targets that
       install their Python packages, CI under 80 minutes
     - the tree itself and the bench times of the closing run
   * - P1
     - a lock detector that waits for a 1024-cycle count cannot set within the settling run
     - high
     - lock decided from the tracking loop (both bang-bang signs in each of a few short
       windows), the count kept for loss of lock; acquisition length and window are register
       fields that the settling run may shorten
     - ``loop.lock_flag`` at every corner
   * - P2
     - with a bang-bang integral path the bandwidth and peaking depend on the phase error, so the
       rows passed or failed on an unstated stimulus
     - high
     - the transfer is measured by phase modulation at three amplitudes with the dither, the rms
       error printed beside each, and every value judged
     - model bench ``bw_mhz``, ``peaking_db`` and ``rms_error_ps`` at each amplitude
   * - P3
     - the switch repair of R9 inside the controller work would force every loop row to be met
       twice
     - medium
     - R9 moves to the drawing of the proportional path
     - layout work
   * - P4
     - the plan still built the fine groups with m= and offered NMOS-only switches
     - medium
     - the plan nests the groups and keeps complementary switches with half-size dummies
     - tank bench step ratios (S4)
   * - P5
     - the new measurements had no tests: a 10 log for a 20 log or the crossover for the -3 dB
       point would pass
     - high
     - short tests of each measurement with known answers
     - pytest: bandwidth, peaking, model error, ramp extremes, lock flags, garbled inputs

Review of the controller, model and corners
-------------------------------------------

The landed loop with its controller, model and three planted faults was read again: the cells,
the spe and loop benches, the controller and model, the notes on CI time and the crossings, with
short runs of the project's own decks.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R13
     - sign-off holds about 570 CPU-minutes (CI 102.5 and 113.6 minutes of its 120), with the
       drawn block, the spur bench and the jitter runs still to come; the fine bank alone is 512
       of the whole deck's 900 transistors, one device a unit
     - high
     - each fine bit and each coarse bit's switch, driver and plate bias as the unit's own kit
       devices at m = 2^k, every coarse unit's cmim pair kept as its own instance; a balance read
       that ends by count (R14)
     - tank bench at tt before and after, equal to four digits; each bench's CPU-minutes at each
       corner in the notes; CI time
   * - R14
     - the spe bench read the last 40 of 110 cycles after a 64-cycle acquisition, before the
       integral path had taken up the pump's zero-error step: +14.18 ps at slow where the locked
       loop balances at +2.04 ps
     - high
     - start at the rest code from the bench's own zero-error deck, track at KI 63, end once the
       integral path's mean code holds over two whole limit cycles, and read the mean error
       there; a project row of ten mismatch samples at slow
     - spe bench at every corner, samples at tt and slow; the spe_convergence bench at slow
       (start, acquisition and KI)
   * - R15
     - the non-overlap phases hang on the reference's falling edge, so a 45 % reference narrows
       phiT under 1.2 ns at slow and a 55 % one opens phiP only 0.08 ns before the edge at ss,
       1.14 V, -40 C
     - high
     - every boundary timed from the rising edge; the accepted duty stated in the datasheet
     - phases bench at 40, 50 and 60 % at every corner with phiP's lead (rows transfer_width,
       phase_gaps, phip_lead, one_phip); transfer_duty bench at 40 and 60 % against 50 %; made with
       the two sampling halves (R25)
   * - R16
     - four times wider phiT switches for R9 add about 0.22 pF and take the fast corner's
       bandwidth from 1.75 to about 1.4 MHz
     - medium
     - longer windows first, then bootstrapped switches, or wider ones with the pump current
       raised with them
     - row hold_pole at -40 and 125 C at every corner; model bench at fast, both N, on the
       mended cell (bandwidth 1.78 to 2.00 MHz)
   * - R17
     - the logic bench ran on parameters typed before the tuning range was narrowed
       (3.501..4.455 GHz against 3.66..4.22 GHz)
     - medium
     - the parameter file generated from a named model bench run at tt by a committed generator
     - logic bench on the generated file

Review of CI on a slower machine
--------------------------------

A fresh clone of fe525a1 was run through ``.ci/run`` on a slower machine of the same kind (eight
cores, about 1.4 times slower than the developers' machine, nothing else running).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R24
     - the spec check stopped at its 7200 s bound with the spe bench and the flow unfinished; the
       loop bench at tt took 156.6 CPU-minutes inside the run and 105.4 alone on that machine, with
       48 simulations on eight cores and the niced benches starved
     - high
     - every simulation of a command bench takes a slot of one machine-wide pool, one slot a core,
       the logic bench's short run and the loop bench's chains first, and nothing runs niced; the
       unit tests take a pool of their own; the loop bench's comparison model takes the
       proportional path from decks with the settling deck's still varactor, with no oscillator
       run before them. The 300 CPU-minute budget is not met: that needs cheaper decks
     - each bench's CPU-minutes at each corner in the whole run, the loop bench at tt alone and
       in the whole run, and the whole ``.ci/run`` on a fresh clone (doc/notes/ci-time.md)

Review of the proportional path's two capacitors
------------------------------------------------

The rising-edge frame and the first drawing of the single-capacitor cell showed that one sampling
capacitor cannot carry its pump, transfer and reset phases inside one reference period once the
wires are drawn. The plan changed to two sampling capacitors in turn, and the change was read for
faults across the whole design. The cells built on it are recorded in doc/notes/propath-halves.md and
doc/notes/propath-halves-clock.md; the third build is in the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R25
     - timed from the rising edge, the single capacitor's chain needs a frame within 3.82 to
       4.10 ns at every corner; the frame cell built anyway opened phiP 0.68 ns after the edge at
       slow once drawn and extracted, with 40 to 90 fF on each clock trunk
     - high
     - two sampling halves that take turns a cycle each, so the reset leaves the cycle's chain;
       every boundary from the rising edge; the schematic carries the drawn wire loads
     - phases bench at 40, 50 and 60 % at every corner and the four crossings: phiT, gaps, lead
       and one pump phase across each edge
   * - R26
     - a reset no longer than the transfer leaves about 21 % on Cs, which returns two cycles
       later as a second pole outside the model's 20 % agreement
     - high
     - the reset runs from the other half's selection until the toggle flips again, about 7.5 ns,
       plate to plate with the bottom plate on vcm
     - transfer bench: the remnant two cycles after a lone step, and each half's capacitor after
       its reset, at every corner, -40 and 125 C
   * - R27
     - a pump phase set by a level that spans the reference edge can open the half that has just
       transferred while the detector's pulse lands
     - high
     - no term of any phase changes at the reference edge: the toggle flips at the fall of the
       frame and its delayed copy must agree before a half is selected
     - phases bench: exactly one pump phase open from 0.4 ns before each edge to refd2; planted
       case tests/faults/toggle_on_reference_edge.patch
   * - R28
     - the two halves' charge differences make vh alternate, a tone at fref/2 that the spur bench
       did not read, and the specification binds the spur at slow with mismatch
     - high
     - the spur bench reads an even window and converts each tone at its own offset; ten
       mismatch samples at slow as well as tt
     - spur bench at three corners, ten samples at tt and ten at slow; tests/test_spur.py
   * - R29
     - the simulation budget could not take a second sampling network in every proportional-path
       deck
     - high
     - a stiffer vcm (the bias divider at 1.5 kohm), so the block decks lead with eight zero-error
       cycles in place of sixteen; one-stage phase gates, lighter drivers, one bottom-plate
       phase for both halves, and the frame and toggle as true single-phase flops of the cell's
       own (221 MOS against the first two-half cell's 344; a settling run's time point costs 1.08
       times the single capacitor's); each bench's CPU-minutes before and after recorded
     - each bench's CPU-minutes at each corner in the fresh-clone run of the change
       (doc/notes/ci-time.md)
