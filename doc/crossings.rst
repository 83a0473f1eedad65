Crossing runs
=============

The three locked corners pair each process corner with one end of every other range: tt at
1.8 V and 27 °C, ss at 1.62 V and -40 °C with resistors and capacitors high, and ff at 1.98 V and
85 °C with them low. The specification allows a supply of 1.62 to 1.98 V and a temperature of -40
to 85 °C, so a block can also meet slow transistors with a high supply, fast ones with a low
supply, and passives that lean against the transistors. Before the corners count as closed, each
block's shortest bench is run once at five such crossings, outside CI, and the startup bench
also at a sixth, fast and cold at the high supply with low passives, where the varactor model
once overflowed in the operating point (design review, R46).

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 16 14 30

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - Passives
     - Case
   * - ss_1v98_cold
     - ss
     - 1.98
     - -40
     - typical
     - slow and cold at the high supply
   * - ss_1v62_hot
     - ss
     - 1.62
     - 85
     - typical
     - slow and hot at the low supply
   * - ff_1v62_hot
     - ff
     - 1.62
     - 85
     - typical
     - fast and hot at the low supply
   * - ss_rc_low
     - ss
     - 1.62
     - -40
     - low
     - slow transistors with low passives
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high
     - fast transistors with high passives
   * - ff_1v98_cold
     - ff
     - 1.98
     - -40
     - low
     - fast and cold at the high supply with low passives, the operating point of R46

The passives stay typical at the three crossings that move only the supply or the temperature,
so that the transistors' corner is seen on its own. At the last two, resistors and capacitors
both move, as the kit's corners require.

Benches
-------

Each block is judged in the bench that its ``bench`` key names in the signoff configuration. The
runs use the shortest set of benches that still runs every block once.

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 40

   * - Bench
     - Run
     - Blocks
     - Reason
   * - osc
     - 400 ns
     - core, coil, tank caps (code 16), peak detector, amplitude loop, bias, CML-to-CMOS converter
     - The shortest bench that holds every analog block, and its amplitude and duty rows judge
       them. The tank caps' own bench (trim) takes about four times as long.
   * - startup
     - 967 ns
     - the bias and its start-up boost, the start-up preset and its hand-over, the clock
       qualification and the divider at four starts, the power-down of every block
     - The only bench that switches EN off and on again, so it holds the tail release, the
       restart, the clock at each start and the supply current with EN low.
   * - top
     - 975 ns
     - the whole circuit, with the divide-by-8 and the test-mode logic through d_cosim
     - The only bench that runs the divider and the logic. Its count and main rows judge them.

The agc bench is left out because the loop's step belongs to the amplitude loop, which already
runs in osc and startup.

Running
-------

The configuration ``crossings/pelosc_crossings.toml`` holds the six crossings and the same
blocks and benches as ``signoff/pelosc.toml``. It includes no locked limits and has no rows, so
it prints figures and judges nothing, and it lies outside ``signoff/`` so that CI never runs it.
A unit test keeps its blocks and benches equal to those of the signoff configuration.

Run every bench at every crossing, two simulations at a time::

    make crossings

Each run is ``signoff sim crossings/pelosc_crossings.toml BENCH --corner CROSSING --samples 0``
in its own folder ``build/crossings/BENCH.CROSSING``, and its result is printed as it ends. A run
that fails or is voided is printed as such, the next run still starts, and the target exits
non-zero at the end. ``CROSSING_BENCHES`` sets other benches (for example
``make crossings CROSSING_BENCHES="startup agc"``) and ``CROSSING_JOBS=1`` runs one at a time.

Each run leaves a ``report.json`` with its date, commit, crossing, CPU time, figures and fault.
``crossings/write_table.py`` writes the tables below from those files, and ``make crossings``
calls it at the end (``make crossings-table`` calls it alone). The result column holds each run
against the rows that apply at every corner, read from the locked limits and from the signoff
configuration's own rows (tail_release, loop_settling and the clock rows among them), with
every figure judged, although a bench that prints many shows only its main figures as columns.
The power row and main_typical apply at typical only and are not applied here.

Results of the present design
-----------------------------

Every figure below comes from the schematic (transistors with the kit's models and estimated
wire loads), with the core from its merged extraction. CPU is the time of signoff and its ngspice
run.

.. include:: crossings_runs.rst

The runs of 26 December 2026 at commit ``2ec4052c6df2`` ran the osc, startup and top benches at
the six crossings, five at a time beside up to three other runs (``make crossings
CROSSING_BENCHES="osc startup top" CROSSING_JOBS=5``), in 76.8 CPU minutes. 16 of the 18 runs
gave figures:

- osc: the duty cycle at the clock-tree input lies between 49.25% (ff_rc_high) and 50.49%
  (ss_1v98_cold), and the amplitude within -0.48% (ss_1v62_hot) to +2.64% (ff_1v98_cold) of twice
  VREF. At ss_rc_low the duty cycle reads 49.59%, against 46.39% before the converter's load
  resistor was raised (design failures, "Converter output stage at slow transistors and low
  passives"). That crossing is kept as a duty row, nominal and under mismatch, in
  ``signoff/pelosc_crossing.toml``, which CI runs.
- top: the count error lies between -0.42 (ss_rc_low) and +0.77 (ff_1v62_hot) counts against ±1,
  the frequency at code 16 between 0.930 GHz (ff_rc_high) and 1.061 GHz (ss_rc_low), and the
  duty cycle in the same runs between 49.26% and 50.52%.
- startup: the tail is released 7.5 to 12.8 ns after EN (ff_1v98_cold the slowest, a first
  start), every start passed the imbalance check, and every clock row is met at the four
  crossings that gave figures: no runt, a longest mid-rail stay of at most 1.025 edge times, no
  DIV8 edge before CLK_OK and no DIV8 runt.
- ff_1v98_cold misses loop_settling: the loop settles 103.0 ns after its hand-over at 67.2 ns,
  against 100 ns (101.2 ns in the runs of commit e8524a7). This miss is on the pending list.
- ff_rc_high was voided as before: the first start's amplitude windows still differed by 0.413%
  at the end of its 320 ns, against the 0.3% of the settledness check.
- ss_1v98_cold was voided as before by the check of the fourth start, which EN ends 26 ns after
  it rises: four CLK_OK pulses came where three were expected, because the count ends about
  26.5 ns after that EN rise at this crossing and the gate opens after EN has fallen. The clock
  rows of the first three starts were not printed by that run. This case is on the pending list.

Results of the design of commit e8524a7
---------------------------------------

These tables were written by the same script from runs whose records are no longer kept.

.. include:: crossings_runs_e8524a7.rst

The runs of 25 December 2026 at commit ``e8524a7fe2cc``, before the converter's load resistor was
raised, ran the startup bench alone at the six crossings, six at a time beside three other runs
(``python3 crossings/run_crossings.py crossings/pelosc_crossings.toml startup --jobs 6``, then
``crossings/write_table.py``), in 139.6 CPU minutes. Four gave figures and two were voided by the
bench's own checks:

- The tail is released 7.5 to 12.8 ns after EN at every crossing (ff_1v98_cold the slowest, a
  first start), against the 20 ns of tail_release, and every start passed the imbalance check,
  with at most 0.37 mV of tank swing before the imbalance. The operating point at ff_1v98_cold
  was found with no error (R46).
- ff_1v98_cold misses loop_settling: the loop settles 101.2 ns after its hand-over at 67.2 ns,
  against 100 ns. ss_1v98_cold meets it by 0.75 ns (99.25 ns). Both crossings hand over
  earlier than the locked corners of their process (67.2 and 85.9 ns after EN, against 78.2 ns
  at ff and 114.8 ns at ss), while the amplitude's last approach, 168 and 185 ns after EN, does
  not move with it. This miss is on the pending list.
- ff_rc_high was voided: the first start's amplitude windows still differed by 0.412% at the
  end of its 320 ns, against the 0.3% that the settledness check allows; the hand-over came at
  132.9 ns, the latest of all crossings. The start itself
  passed the tail and imbalance checks (tail 7.46 ns).
- ss_1v98_cold was voided by the clock qualification's check of the fourth start, which EN
  ends 26 ns after it rises: CLK_OK rose 26.52 ns after that EN rise, 0.52 ns after EN had
  fallen, since VALID had been retimed just before the fall. The gate then passed one CLK pulse
  of full width (0.51 ns) and closed, and CLK_OK fell 0.64 ns after it rose. Counted over the
  whole record, CLK and the clock-tree buffer gave no pulse shorter than 40% of the period. The
  clock rows of the first three starts were not printed by that run.
- At the four other crossings every clock row is met: no runt, a longest mid-rail stay of at
  most 1.022 edge times, no DIV8 edge before CLK_OK and no DIV8 runt.

Results of the design of commit 1135c6b
---------------------------------------

These tables were written by the same script from runs whose records are no longer kept.

.. include:: crossings_runs_1135c6b.rst

The tables above hold the runs of 23 December 2026 at commit ``1135c6b53330``, the design of the
second milestone with the closed amplitude loop, the power-down and the drawn core, on the
schematic (the core from its merged extraction, as in every bench of the signoff configuration).
They were made with ``make crossings CROSSING_JOBS=6``: all 15 runs gave figures, in 116.8 CPU
minutes. They predate the faster amplitude loop, the clock qualification and the converter's
wider n devices, and have not been repeated with them.

Every block works at every crossing, and every row that applies at every corner is met:

- osc: the amplitude settles within -0.73% (ss_1v62_hot) to +0.80% (ss_rc_low) of twice VREF, and
  the duty cycle lies between 49.23% (ff_rc_high) and 50.05% (ss_1v62_hot). ff_rc_high, the case
  of finding R12 whose run was voided before the loop was closed, now settles at -0.53%.
- startup: the worse of the first start and the restart is 154.6 ns (ss_rc_low) to 184.2 ns
  (ff_rc_high) against the 500 ns row. The preset reads 0.849 to 0.922 V at the hand-over, which
  comes 52.9 to 92.3 ns after EN rises, and idd_off_ua is 0.91 (ss_1v98_cold) to 2.89 µA
  (ff_rc_high).
- top: the count error lies between -0.42 (ss_rc_low) and +0.79 (ff_rc_high) counts against ±1,
  and the frequency at code 16 between 0.930 GHz (ff_rc_high) and 1.061 GHz (ss_rc_low).

The narrowest margins are the count error at ff_rc_high (+0.79 counts against ±1) and the
frequency at code 16 with fast transistors and high passives (0.930 GHz against the 0.9 GHz floor
of the main row, which applies at typical only). The trim reach at the crossings was not run,
because the trim bench is not in the shortest set.

No crossing showed a case outside the locked corners that needs a row of its own, and none is
left open.

Earlier runs
------------

Before the power-down (commit ``1ce8436c9797``), the osc run at ff_rc_high was voided: its
amplitude still fell by 0.326% between the last two 60 ns windows against the 0.3% that the
settledness check allows, which finding R12 of the design review traced to the slow pole of the
follower gates' bias. The same commit's startup runs read 105 to 134 ns. A first run of the final
design beside the full CI run finished only two osc runs (ff_rc_high -0.53%, ss_rc_low +0.80%)
before signoff's 30-minute time-out stopped the rest, which got almost no processor time.
