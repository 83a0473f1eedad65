Time step
=========

Every whole-circuit deck takes its maximum time step from ``benches/step.spice``, one
parameter for each bench that does not share the default, and the trim decks and the model's
comparison transient read the same file through ``benches/step.py``. A bench runs at 20 ps
where every figure it judges moves by less than a tenth of its margin against a run at 10 ps;
otherwise it keeps 10 ps. The margin is the distance from the 10 ps figure to its limit.

The runs below are single ``signoff sim signoff/pelosc.toml BENCH --corner C --samples 0``
runs of commits 4ac561a to a517e9f, which hold the circuit of commit 3a722c5 (before the
compact clock qualification) and change only the step, with 4 to 9 ngspice runs sharing the
machine's eight cores. The 10 ps figures at ss and ff are those of the CI run of commit
8e68eaa, which ran the same circuit at 10 ps; at tt a 10 ps run was made beside the 20 ps one.
All figures are from the schematic with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 16 16 24

   * - Bench
     - Figure (limit)
     - Corner
     - 20 ps
     - 10 ps
     - Decision
   * - osc
     - amplitude (±10%), duty (47 to 53%)
     - tt
     - +0.606%, 50.521%
     - +0.650%, 50.537%
     - 20 ps: moves of 0.044 and 0.016 points against tenths of 0.94 and 0.25. CPU 8.75
       against 14.13 minutes at tt, a saving of 38%.
   * - osc
     - amplitude, duty
     - ss
     - -0.718%, 48.886%
     - -0.67%, 48.88%
     - 20 ps
   * - osc
     - amplitude, duty
     - ff
     - +1.781%, 50.552%
     - +1.83%, 50.55%
     - 20 ps
   * - agc
     - agc_stability (≤ 20%), loop_recovery (≤ 100 ns)
     - tt, ss, ff
     - 3.66, 1.49, 11.50%; 91.8, 68.7, 90.1 ns
     - 3.35, 0.90, 10.65%; 91.0, 69.4, 89.5 ns
     - 10 ps: every move is within the rule (the closest, the recovery at tt, 0.8 ns against
       a tenth of 0.9 ns), but the run took 27.9 CPU minutes at 20 ps against 28.2 at 10 ps at
       tt, so nothing was saved.
   * - startup
     - loop_settling (≤ 100 ns)
     - ff
     - 94.7 ns
     - 89.8 ns
     - 10 ps: a move of 4.9 ns against a tenth of 1.0 ns.
   * - qual
     - gate rise-minus-fall delay, which the duty budget gives 0.5% of the period
     - tt
     - -3.51 ps
     - -3.80 ps
     - 10 ps: a move of 0.29 ps against a tenth of 0.125 ps (margin 1.25 ps). The clock
       qualification now runs in the startup bench's deck, which keeps 10 ps in any case.
   * - model
     - model_agreement (≤ 1%)
     - tt
     - 0.216%
     - 0.305%
     - 10 ps: a move of 0.089 points against a tenth of 0.070; the agreement takes the whole
       frequency shift of the step.
   * - top
     - count (±1)
     - ff
     - -0.42
     - +0.55
     - 10 ps: the count drops by one as the gate's phase moves with the step.
   * - standby
     - standby current
     - tt, ss, ff
     - 0.00625, 0.000413, 1.576 µA at 100 ns
     - the same to four digits at 10 ns and 1 ns
     - 100 ns: with EN low, each value of the seeded tank noise is a breakpoint, and the step
       sets no time point.
   * - tune, span
     - fine_monotonic (≥ 0), fine_span (≥ 2%)
     -
     - not compared
     -
     - 10 ps: the monotonic step at ss (0.012%) has too small a margin for a run to be spent
       on it, so both keep the step at which they were signed.

The trim decks were already at 20 ps, which their frequency readings were checked at.
