# vitalclock

vitalclock is a dual-rate relaxation oscillator IP on IHP SG13G2 (sg13_lv devices, 1.2 V). It
clocks the second-order audio delta-sigma modulator of a MEMS microphone interface at 3.072 MHz
in performance mode (MODE = 1) and at 768 kHz in voice-detect mode (MODE = 0), from its own
reference and with no clock from the host. It is untrimmed.

A rhigh divider sets VREF = 0.35·VDD, and an OTA forces VREF across an rppd resistor R. Cascoded
PMOS mirrors charge two MIM capacitors with m·VREF/R, so each half period is R·C/m plus the
comparator delay, and VDD and the divider ratio cancel. One comparator with two tail-steered PMOS
input pairs watches both ramps: the tail current goes only to the pair of the charging ramp, so
there is no input multiplexer and the idle pair draws nothing. A toggle flip-flop clocked by the
comparator's rising edge selects the ramp, the tail and the resets, and MODE is re-timed on the
comparator's falling edge so that every half period runs in one mode.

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
    EN, MODE ───────────►
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| EN | input | high runs the oscillator; low stops it at the next fall of CLK and draws standby current only |
| MODE | input | 1 for 3.072 MHz, 0 for 768 kHz; taken at the next half period |
| CLK | output | the clock, 50 % duty, low in standby |

READY comes with the control logic, which is not built yet.

## Results

RESULTS_TABLE

## Use

```
make sim     # the oscillator at typical in both modes: frequency, duty, current, doc/osc_tt.png
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`.
`.ci/run` installs the Python packages and runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a block (vc_bias, vc_timing, vc_comp, vc_tff) and the wiring vc_top |
| benches/ | ngspice decks, one a bench of `signoff/vitalclock.toml`; `benches/long/` holds runs too long for CI |
| meas/ | measurement of period, duty cycle, settling and current from ngspice output |
| tests/ | pytest tests of meas/ on synthetic waveforms in `tests/cases/` |
| signoff/ | the locked limits, the configuration and `pending` |
| doc/ | design review, failures, headroom, simulation settings, bench times |
