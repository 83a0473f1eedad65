# pelosc model

`pelosc_model.py` holds the behavioural model of pelosc: frequency against Vctrl and trim code,
amplitude and duty errors from offsets, and a phase-noise estimate by Leeson's equation.
`bench.py` is the command bench `model` of `signoff/pelosc.toml`. At each corner it simulates
the blocks that the model needs, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every
parameter comes from that corner's own runs, with the core as its merged extraction. It then
compares the model with a whole-circuit transient of the same corner.

## Equations

| Figure | Equation |
|---|---|
| frequency | f = √(1 − 1/Q²) / (2π·√(L·(C_tank(code) + C_var(Vctrl, A)))) |
| amplitude error | ε_A = −V_os/VREF, random offsets added in quadrature |
| duty error | Δd = asin(V_os/a)/π at each threshold, a the signal there |
| phase noise | L(Δf) = 10·log10[(2·F·k·T/Ps)·(1 + (f0/(2·QL·Δf))²)], Ps = A²/(2·Rp), QL = Rp/(ω0·L) |

L = 10 nH and Q = 12 are the specification's. The coil is a given part outside the IP, so
the model never reads `circuits/pelosc_coil.spice`, and the block runs replace the coil with a
stand-in that holds the DC path only.

## Parameters

All block runs drive the tank lines at the regulated differential amplitude A = 2·VREF = 0.6 V
and 1 GHz, at code 16 and Vctrl 0.9 V unless stated.

| Parameter | Run |
|---|---|
| regulated tail current and tank common mode | transient of the top level with the lines driven about the centre tap, the tail stepped from 0.4 to 2.6 mA through its mirror, VREF at 0 V so that the amplitude loop leaves the tail alone; the regulated point is where the circuit's conductance cancels the coil's |
| C_tank(code) | .ac of the top level's tank nets at that tail current, at code 0 and with each bank bit alone, fitted to G + jωC + 1/(jωL) at 0.9, 1.0 and 1.1 GHz; the varactor units' own small-signal capacitance, from a copy of them on the same voltages, is taken off |
| C_var(Vctrl) | transients of the core's varactor units, read from the simulated netlist, under the regulated sine on the common mode found above, Vctrl 0.3 to 1.5 V in 0.1 V steps; the charge of the fundamental gives the capacitance |
| Rp, QL | the coil's loss, the tank's loss from .ac with the pair and tail off and the lines at VSS (varactors' small-signal loss replaced by their large-signal loss) |
| F | .noise of the top level at the regulated tail current, the noise current at the tank against the thermal noise of the tank's loss; the run fails unless the detector's and converter's poly resistors make noise |
| offsets | .op and DC sweeps of the detector and replica, the OTA as a follower, and the converter's pair and inverter, with the kit's mismatch at seeds 1 to 10, less the same run without mismatch |
| a at each threshold | transient of the converter driven at the regulated amplitude |

The compared point is code 10 and Vctrl 0.7 V, from which no parameter is taken. The
whole-circuit transient runs for 450 ns from the tank's noise, and its frequency counts only
once the two 50-cycle windows at its end agree within 0.1% in frequency and 0.3% in amplitude.

## Figures

| Figure | Meaning |
|---|---|
| freq_error_pct | magnitude of the model's frequency error against the transient, judged by model_agreement |
| freq_error_signed_pct | the same with its sign |
| pn_1mhz_dbc | phase noise at 1 MHz at code 16 and Vctrl 0.9 V, an estimate |
| noise_factor, rp_ohm, loaded_q | the estimate's parameters |
| amp_offset_error_min_pct, amp_offset_error_max_pct | the model's amplitude error over the 10 seeds |
| duty_offset_min_pct, duty_offset_max_pct | the model's duty cycle over the 10 seeds |

The bench also writes `model_curves.json` into its run folder, with the model's frequency at
code 31 over the Vctrl grid and at every code at Vctrl 0.9 V.

## Results

The figures below come from `signoff sim signoff/pelosc.toml model --corner C --samples 0` at
commit 969dc7f. The model's parameters come from block runs with the core as its merged
extraction and the other blocks as schematics, and the transient is the whole circuit on the
same netlists. The phase noise is the model's estimate. The CPU time includes signoff's own
start.

| Figure | tt | ss | ff |
|---|---|---|---|
| model at code 10, Vctrl 0.7 V (GHz) | 1.0325 | 0.9836 | 1.0806 |
| transient at the same point (GHz) | 1.0357 | 0.9862 | 1.0836 |
| freq_error_pct, limit 1% | 0.31 | 0.26 | 0.28 |
| pn_1mhz_dbc, limit -112 dBc/Hz, stretch -118 | -124.1 | -125.6 | -122.9 |
| noise factor F | 5.9 | 6.3 | 5.5 |
| loaded Rp (ohm), QL | 657, 10.6 | 644, 10.9 | 671, 10.3 |
| regulated tail (mA), common mode (V) | 1.05, 0.595 | 1.07, 0.630 | 1.03, 0.571 |
| amplitude error over the 10 seeds (%) | -0.90 to +1.85 | -0.90 to +1.79 | -0.88 to +1.84 |
| duty cycle over the 10 seeds (%) | 49.51 to 50.51 | 49.48 to 50.47 | 49.51 to 50.51 |
| CPU time of the run (min) | 4.6 | 4.4 | 4.6 |

With the planted fault coil_coupling the transient runs at 1.244, 1.184 and 1.303 GHz and
freq_error_pct reads 17.0, 16.9 and 17.1%, so model_agreement fails at every corner.

At ss, code 31 and Vctrl 1.5 V, a point that the bench does not compare, the model gives
0.8632 GHz and the transient 0.8640 GHz (-0.10%), from the command in the next section.

## Running

    signoff sim signoff/pelosc.toml model --corner tt --samples 0 --out build/signoff/model_tt

To compare the model at another point, run the script in a finished run's folder with the
variables that signoff sets, in a folder of its own, for example at ss, code 31 and Vctrl 1.5 V:

    mkdir -p build/model_point/ss && cd build/model_point/ss
    cp ../../signoff/model_ss/spec/model/ss/header.spice ../../signoff/model_ss/spec/model/ss/cells.spice .
    SPICE_USERINIT_DIR=../../signoff/model_ss/spice SIGNOFF_DIR=$PWD \
      SIGNOFF_HEADER=$PWD/header.spice SIGNOFF_NETLIST=$PWD/cells.spice \
      SIGNOFF_CORNER=ss SIGNOFF_VDD=1.62 SIGNOFF_TEMP=-40 \
      python3 ../../../model/bench.py --code 31 --vctrl 1.5

`MODEL_JOBS` sets how many ngspice runs the bench starts at once (2 by default).
