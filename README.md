# vitalclock

vitalclock is a dual-rate relaxation oscillator IP on IHP SG13G2 (sg13_lv devices, 1.2 V). It
clocks the second-order audio delta-sigma modulator of a MEMS microphone interface at 3.072 MHz
in performance mode (MODE = 1) and at 768 kHz in voice-detect mode (MODE = 0), from its own
reference and with no clock from the host. It is untrimmed.

A rhigh divider sets VREF = 0.35·VDD. A PMOS-input OTA compares VREF with the top of an rppd
resistor R and drives the gate of an NMOS sink, which draws the reference current out of a
diode-connected, cascoded PMOS reference (VBP). A cascoded copy on VBP feeds R, so Iref = VREF/R.
Cascoded PMOS mirrors charge two MIM capacitors with m·Iref, so each half period is R·C/m plus the
comparator delay, and VDD and the divider ratio cancel. One comparator with two tail-steered PMOS
input pairs watches both ramps: the tail current goes only to the pair of the charging ramp, so
there is no input multiplexer and the idle pair draws nothing. A toggle flip-flop clocked by the
comparator's rising edge selects the ramp, the tail and the resets, and MODE is re-timed on the
comparator's falling edge so that every half period runs in one mode. The start-up presets the
sink's gate to a matched diode, never VBP, and a FAULT node that needs no Iref holds the
oscillator in hold while no current flows or the supply is too low to run the comparator.

```
                           VREF
    ┌──ENI──► vc_bias ──────┬──────────────────────────┐
    │         divider, OTA, │ VBP, VBPC                │ VBT, VREFC
    │         rppd, start-up▼                          ▼
    │           │       vc_timing                   vc_comp ──OUT──┐
    │           │       2 mirror outputs, 2 MIM,    pair A, pair B, │
    │         BIASOK    reset switches ─RAMPA/B──►  shared load,    │
    │           │           ▲ RSTA/B, MODEI         2nd stage       │
    │           ▼           │                          ▲ SELA/B     ▼
    └──────────────────── vc_tff: toggle flip-flop, mode register, hold, watchdog ──► CLK
    EN, MODE ───────────►       │ HOLD, MODEI
                                └──────► vc_ctrl (logic) ──► READY
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| EN | input | high runs the oscillator; low stops it at the next fall of CLK and draws standby current only |
| MODE | input | 1 for 3.072 MHz, 0 for 768 kHz; taken at the next half period |
| CLK | output | the clock, 50 % duty, low in standby |
| READY | output | high once CLK has run 80 cycles (performance) or 20 cycles (voice-detect) since the last start or mode change; low in standby |

## Results

The figures come from one whole run of `.ci/run` in a fresh clone of commit bd2104d on 8 cores
(`doc/bench_times.rst`). Every whole-circuit figure comes from vc_comp and vc_timing extracted
from their layout (capacitance only), with vc_bias and vc_tff as schematics. tt is 1.2 V and 27 C,
slow_cold ss at 1.1 V and -20 C with wcs passives, fast_hot ff at 1.3 V and 85 C with bcs
passives.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Frequency, performance mode (MHz) | 2.918 to 3.226 at tt | 3.023 | | | met |
| Frequency, voice-detect mode (MHz) | 0.7296 to 0.8064 at tt | 0.7693 | | | met |
| Oscillates within 30 %, performance (MHz) | 2.150 to 3.994 | 3.023 | 2.481 | 3.720 | met |
| Oscillates within 30 %, voice-detect (MHz) | 0.5376 to 0.9984 | 0.7693 | 0.6332 | 0.9534 | met |
| Drift over V and T, performance (%) | at most 3 | 1.54 | 1.49 | 2.31 | met |
| Drift over V and T, voice-detect (%) | at most 3 | 1.57 | 1.63 | 1.32 | met |
| Frequency sigma/mean, 30 mismatch samples | at most 1.0 % | 0.795 % | | | met |
| Duty cycle, performance (%) | 47 to 53 | 49.87 | 49.87 | 49.87 | met |
| Duty cycle, voice-detect (%) | 47 to 53 | 49.94 | 49.94 | 49.94 | met |
| First full-swing edge after EN, performance (us) | at most 5 | 1.06 | 1.56 | 0.78 | met |
| First full-swing edge after EN, voice-detect (us) | at most 5 | 1.48 | 2.11 | 1.11 | met |
| Worst period from 20 us after EN, performance (%) | at most 2 | 0.0018 | 0.0041 | 0.0005 | met |
| Worst period from 20 us after EN, voice-detect (%) | at most 2 | 0.0015 | 0.0033 | 0.0003 | met |
| Worst period from 20 us after a mode change (%) | at most 2 | 0.0009 | 0.0006 | 0.0006 | met |
| Shortest CLK pulse across mode changes (% of the performance period) | at least 40 | 50.28 | 50.69 | 50.04 | met |
| Supply current, performance (uA) | at most 25 at tt | 24.58 | 19.15 | 33.11 | met |
| Supply current, voice-detect (uA) | at most 9 at tt | 8.76 | 6.84 | 12.25 | met |
| Supply current, voice-detect, stretch (uA) | at most 5 at tt | 8.76 | | | missed (stretch) |
| Standby current, EN low (nA) | 50 at tt (plan) | 11.1 | 0.9 | 396 | |
| Current generator phase margin (deg) | at least 45 | 64.5 | 65.0 | 64.8 | met |
| Current generator at 90 % after EN or a 1 us supply ramp (us) | at most 3 | 0.89 | 1.28 | 0.69 | met |
| Current generator at 90 % after a 100 us supply ramp (us) | at most 3 (own row) | 0 | 0 | 0 | met |
| Period jitter, estimate from .noise (%) | below 0.05, stretch | 0.101 | 0.107 | 0.095 | missed (stretch) |
| Shortest CLK pulse when EN falls (own row) | at least 40 | 49.85 | 49.77 | 49.85 | met |
| Recovery from a forced stuck state, EN high (us) | at most 5 (own row) | 1.62 | 2.74 | 0.91 | met |
| CLK stopped low after EN falls in the stuck state (us) | at most 5 (own row) | 0.96 | 1.61 | 0.52 | met |
| Oscillating after a 10 us supply ramp with an EN-low pulse | 1 (own row) | 1 | 1 | 1 | met |
| vc_tff toggle, hold, mode and watchdog checks | 1 each (own rows) | 1 | 1 | 1 | met |
| Comparator delay, performance mode, vc_comp alone, extracted (ns) | 0 to 15 (own row) | 7.26 | 11.01 | 2.54 | met |
| Ramp current over reference current, vc_timing alone, extracted | 2.6 to 2.733 (own row) | 2.651 | 2.650 | 2.649 | met |
| Model against transistors, control logic | | | | | not built, pending |

A start of 0 us means that Iref was already within 90 % when VDD reached 99 % of its final
value. Every frequency is measured from 3 us after its event, and at slow_cold the performance
frequency is then still 0.35 % below its value 20 us later (`doc/long_runs.rst`). The design aims
of the plan are missed in three places, each with its row met: the frequency sigma (aim 0.75 %),
the performance-mode drift at fast_hot (aim 2 %) and the supply currents at tt (aims 23 uA and
8.7 uA). The jitter estimate is dominated by the charging current's noise, most of it from the
current generator (`doc/bench_options.rst`).

That run ended in SIGNOFF OPEN for the whole circuit, with everything that failed listed in
`signoff/pending` (the model and the control logic, which are not built yet), and in SIGNOFF PASS
for both drawn blocks. It took 25.6 minutes and 163.5 CPU minutes. Runs on commits 980ce4f and
ca28288 gave the same figures in 27.9 and 32.7 minutes (`ci_time` in `signoff/pending`). The planted fault
`compensation` was caught: `bias_pm` falls to 18.9 ° at slow_cold, and at tt and fast_hot its
measure finds no unity-gain crossing in performance mode. The layout fault `layout_gates` was
caught by LVS.

The supply currents at slow_cold and fast_hot are shown for information; the specification holds
them at tt only. `doc/osc_tt.png` shows CLK, both ramps and VREFC over three periods in each mode
from the tt osc run of that clean-clone run. It is generated by `python3 -m meas.plot` (also run
by `make sim`). The layouts below are drawn by `layout/plot.py` (`make layout-plots`).

![vc_comp layout](doc/vc_comp_layout.png) ![vc_timing layout](doc/vc_timing_layout.png)

![CLK and ramps at tt](doc/osc_tt.png)

## Use

```
make sim              # the oscillator at typical in both modes: frequency, duty, current, doc/osc_tt.png
make layout           # build/layout/vc_comp.gds and vc_timing.gds from the KLayout scripts
make layout-plots     # doc/vc_comp_layout.png and doc/vc_timing_layout.png
make test             # pytest, the layouts, then signoff run on each configuration in signoff/
make crossings        # block benches at the crossings of supply, temperature and passives
make mismatch300      # osc_mc with 300 mismatch samples, sigma with its 95 % interval, duty spread
make mismatch-budget  # each block's share of the frequency sigma, 30 samples a block
make longruns         # the 100 us and 1 ms supply ramps at slow_cold
make settle60         # start-up to 60 us after EN in both modes at the three corners
make ctrl             # vc_ctrl's Icarus benches and the stock OpenROAD flow, outside signoff
make model-wander     # the model's frequency over supply and temperature at the three corners
make model-modes      # 10,000 mode changes and enables at random phases in the model
make freq-temp        # osc at tt over 1.1 to 1.3 V and -20 to 85 C, doc/freq_temp.png
make startup-plot     # doc/startup.png from startup at tt
make modechg-plot     # doc/modechg.png from modechg at tt
make mismatch-plot    # doc/mismatch.png from the run of make mismatch300
```

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with
XSPICE and its Icarus co-simulation), KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in
`signoff/pending`, which is where vitalclock stands now. Every target that runs Python first
installs the packages that meas/ and the tests use (numpy, scipy, pytest, matplotlib) with pip,
so `make sim` and `make test` run on a fresh machine that has these tools and the kit.
`.ci/run` installs make, checks that the tools are there and runs `make test`. The targets below `make test` are too long for
CI, and `doc/long_runs.rst` keeps their results.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a block (vc_bias, vc_timing, vc_comp, vc_tff), the wiring vc_top, and vc_ctrl's two views for the benches (d_cosim, pins) |
| layout/ | the KLayout scripts that draw vc_comp and vc_timing, and the plot script |
| benches/ | ngspice decks, one a bench of a configuration in `signoff/`; `benches/long/` holds runs too long for CI |
| meas/ | measurement of period, duty cycle, settling, current and mismatch spread from ngspice output |
| model/ | the real-number SystemVerilog model and the script that feeds it block figures |
| rtl/ | vc_ctrl, its self-checking bench around the model and its reset test |
| flow/ | the stock OpenROAD flow's configuration for vc_ctrl and the script that runs and times it |
| tests/ | pytest tests of meas/ on synthetic waveforms in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | the locked limits, the configurations (the whole circuit, and vc_comp and vc_timing as drawn) and `pending` |
| doc/ | design review, failures, headroom, simulation settings, bench times, long runs, plots |
