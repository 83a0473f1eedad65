Crossing runs
=============

The three locked corners pair each process corner with one end of every other range: tt at
1.8 V and 27 °C, ss at 1.62 V and -40 °C with resistors and capacitors high, and ff at 1.98 V and
85 °C with them low. The specification allows a supply of 1.62 to 1.98 V and a temperature of -40
to 85 °C, so a block can also meet slow transistors with a high supply, fast ones with a low
supply, and passives that lean against the transistors. Before the corners count as closed, each
block's shortest bench is run once at five such crossings, outside CI.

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
     - 440 ns
     - core, coil, tank caps (code 16), peak detector, amplitude loop, bias, CML-to-CMOS converter
     - The shortest bench that holds every analog block, and its amplitude and duty rows judge
       them. The tank caps' own bench (trim) takes about four times as long.
   * - startup
     - 1000 ns
     - the bias, the start-up preset and its hand-over, the power-down of every block
     - The only bench that switches EN off and on again, so it holds the restart and the supply
       current with EN low.
   * - top
     - 1010 ns
     - the whole circuit, with the divide-by-8 and the test-mode logic through d_cosim
     - The only bench that runs the divider and the logic. Its count and main rows judge them.

The agc bench is left out because the loop's step belongs to the amplitude loop, which already
runs in osc and startup.

Running
-------

The configuration ``crossings/pelosc_crossings.toml`` holds the five crossings and the same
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
against the specification's rows that apply at every corner, read from the locked limits. The
power row and main_typical apply at typical only and are not applied here.

Results
-------

Every figure below comes from the schematic (transistors with the kit's models and estimated
wire loads). CPU is the time of signoff and its ngspice run, with two runs sharing the machine
with other work.

.. include:: crossings_runs.rst

Findings
--------

The figures in this section come from the runs of 23 December 2026 at commit ``1ce8436c9797``,
on the schematic.

Every block works at every crossing. The whole circuit oscillates, regulates and counts at all
five, and each row that applies at every corner is met, except that the osc run at ff_rc_high
gave no figures. Its amplitude was still falling when the run ended, by 0.326% between the last
two 60 ns windows against the 0.3% that the settledness check allows, so the post script voided
the run. Read from the same run's waveform in 40 ns windows, the differential amplitude was
0.5951 V (180 to 220 ns), 0.5946 V, 0.5926 V, 0.5907 V and 0.5900 V (340 to 380 ns), which is
-1.7% against twice VREF and far inside the ±10% row. The duty cycle read 49.23% in both of the
last two windows. The top run at the same crossing met every row (amplitude -1.66%, duty 49.23%,
count error -0.49). The amplitude loop is therefore stable there but leaves a slow tail of about
0.1% every 40 ns. This is the slow pole of the amplitude loop at fast process and 85 °C that
finding R12 of the design review describes, and the same crossing is named there. The run stays
voided until the loop settles within 0.3% inside the osc run.

The narrowest margins are the frequency at code 16 with fast transistors and high passives
(0.937 GHz against the 0.9 GHz floor of the main row) and the count error at ff_1v62_hot
(-0.56 counts against ±1). The trim reach at the crossings was not run, because the trim bench is
not in the shortest set.

The startup bench, which is not in the shortest set, was run once at each crossing from the same
commit (``python3 crossings/run_crossings.py crossings/pelosc_crossings.toml startup --jobs 1
--out build/crossings-startup``, so it is not in the tables above). The start-up times were 117 ns (ss_1v98_cold), 105 ns (ss_1v62_hot), 105 ns
(ff_1v62_hot), 127 ns (ss_rc_low) and 134 ns (ff_rc_high), against the 500 ns row, with the
preset level of the OTA output between 0.879 V and 0.962 V.

The final design (commit ``74f6e11``, with the closed amplitude loop, the power-down and the
drawn core) was run at the crossings with ``make crossings`` at low priority beside the full CI
run. Two osc runs finished and met every row that applies at every corner: ff_rc_high, the case
of finding R12, settled with an amplitude of -0.53% against twice VREF, a duty cycle of 49.23%
and 0.930 GHz (209 s of CPU), and ss_rc_low read +0.80%, 49.46% and 1.061 GHz (187 s). The osc
runs at ss_1v98_cold, ss_1v62_hot and ff_1v62_hot were stopped by signoff's 30-minute time-out,
because they got almost no processor time beside CI, and the startup and top runs were stopped
before they began, so those cases have no result on the final design. The tables above still
hold the runs of commit ``1ce8436c9797``, before the power-down.
