# Rubiqa

Rubiqa is an active vector-interpolation phase shifter for the receive element
of a 57 to 64 GHz phased array in IHP SG13G2. It gives 360° in 16 states of
22.5° from a 3.3 V ± 5 % supply over −20 to 85 °C. A lumped balun and a lumped
quadrature hybrid split the 50 Ω input into I and Q. Two Gilbert-type VGAs on
npn13G2 weight them and sum their collector currents into one resistive load,
which drives the next stage's 100 Ω differential input. Each VGA's quad is
steered by an inverse-tanh predistortion cell, fed by a 4-bit sign-magnitude
current-steering DAC in sg13_hv MOS, so that the 60 GHz gain is linear in the
code and the nominal codes place the output on a circle of radius 7.
A code-following bleed, a PMOS current array switched by the magnitude pins,
feeds each quad's two common-emitter nodes with about 0.78·(7 − m)/7 of the
input transistor's current, where m is that VGA's code magnitude. The input
pair keeps its fixed current, and the idle quad at code 0 runs on about a
fifth of it, so its noise falls.

```
            balun           hybrid + VGA input match   interpolator
 rf_in ──> [50 Ω to   ]──> [two lumped    ]──I──> [VGA I ]──┐
           [39 Ω diff ]    [90° hybrids   ]──Q──> [VGA Q ]──┴─> load ──> out_p, out_n
                                                  ^  ^  ^  ^
                        bleed I (i_mag2..0) ──────┘  │  │  └────── bleed Q (q_mag2..0)
                              predistortion I ───────┘  └──── predistortion Q
                                     ^                               ^
                                DAC I (i_sign, i_mag2..0)       DAC Q (q_sign, q_mag2..0)
                      bias (iref from the bench) ──> tails, input-pair bases, DAC unit current, bleed gate
```

## Results

The figures below are from one sign-off run of this design,
`signoff run signoff/rubiqa.toml -j 7`, with the drawn interpolator extracted
(C only) in the chain and the other blocks as schematics, as the architecture
has it. `signoff` labels such runs "on the schematic", because the other blocks
are not drawn. Typical is tt, 3.3 V, 25 °C; the worst corner is the worst of
the five corners of the specification. Every run of the sign-off gave its
figure, the 100 mismatch samples of `sparam` included.

| Figure | Limit | Typical | Worst corner | Testbench |
|---|---|---|---|---|
| RMS phase error, 57 to 64 GHz | at most 7° | 4.26° | 4.41° (fast_cold) | `sparam` |
| RMS phase error, worst of 20 mismatch samples | at most 7° | 5.75° | 5.93° (slow_cold) | `sparam` |
| RMS gain error at 60 GHz | at most 1.0 dB | 0.30 dB | 0.46 dB (fast_cold) | `sparam` |
| Mean gain at 60 GHz | at least −10 dB | −5.64 dB | −9.39 dB (slow_hot) | `sparam` |
| S11, 57 to 64 GHz | at most −9 dB | −19.6 dB | −13.7 dB (fast_cold) | `sparam` |
| Noise figure at 60 GHz, worst state | at most 16 dB | 14.47 dB | 17.81 dB (slow_hot), open; 15.03 dB (slow_cold) | `noise` |
| Noise figure, stretch | at most 13 dB | 14.47 dB, open (stretch, gates nothing) | (typical only) | `noise` |
| Supply power | at most 55 mW | 54.5 mW | (typical only) | `power` |
| Input P1dB, 0° state | at least −15 dBm | −7.53 dBm | (typical only) | `p1db` |
| Highest HBT VCE, at the operating point of each state | at most 1.5 V | 1.20 V | 1.38 V (fast_cold) | `function` |
| States in their bins, live code switching | 16 | 16 | 16 at every corner | `function` |
| Stability factor µ, 1 to 150 GHz | at least 1 | 1.10 | 1.09 (fast_hot) | `stability` |
| Phase drift, 25 to 85 °C (stretch) | at most 7° | 0.74° | (typical only) | `drift` |
| Model against transistors, 16 state phases at 60 GHz | at most 3° rms | 0.40° | (typical only) | `model` |
| Model's own rms phase error at 60 GHz | at most 7° | 3.72° | 3.97° (slow_cold) | `model` (model) |
| Gain law error of one VGA | at most 0.25 LSB | 0.16 LSB | 0.23 LSB (slow_cold) | `vga_law` |
| Gain left at code 0, worst of 20 mismatch samples | at most 0.37 LSB | 0.30 LSB | (typical only) | `vga_law` |
| Quadrature error at the output | at most 3° | 3.05°, open | 4.51° (fast_cold), open | `quadrature` |
| I/Q amplitude error at the output | at most 0.5 dB | 0.72 dB, open | 0.72 dB (typical), open | `quadrature` |
| Quadrature error, worst of 20 mismatch samples | at most 9° | 7.32° | (typical only) | `quadrature` |
| Output common mode, spread over the 16 states | at most 0.15 V | 0.081 V | 0.093 V (slow_hot) | `common_mode` |

The planted circuit faults are caught in the same run: four of the eight
diode units in one bank of the Q predistortion cell raise the phase error to
11.8 to 14.7° and the model's own phase error to 8.3 to 14.9°, and the I DAC's
mag1 bit wired to split equally raises the rms gain error to 1.49 to 1.59 dB
(`doc/design_review.rst`, case 10).

The drawn core alone (`signoff run signoff/interpolator.toml`) ends SIGNOFF
PASS: zero DRC errors, LVS match, area 58957 µm², and its phase error with the
extracted core as in the table above (4.41° at worst, fast_cold). The planted
layout fault (one quad collector on the other output) is refused by LVS. That
configuration lists the interpolator alone; the undrawn leaves
(`build/netlist/fixture_leaves.spice`, written by `scripts/fixture.py`) and the
inductor model are its bench's fixture, included through `[spice] include`.

The 16 nominal states at 60 GHz, extracted core, typical, from the same
sign-off run (`python3 scripts/states.py build/signoff/rubiqa/spec/sparam/typical`,
or `make states` after `make sim`; the phase error has the mean error removed):

| State | Phase (deg) | Code I | Code Q | Gain (dB) | Phase error (deg) |
|---:|---:|---:|---:|---:|---:|
| 0 | 0.0 | 7 | 0 | -5.62 | +1.34 |
| 1 | 22.5 | 6 | 3 | -5.80 | +6.55 |
| 2 | 45.0 | 5 | 5 | -5.28 | +0.71 |
| 3 | 67.5 | 3 | 6 | -5.78 | -3.93 |
| 4 | 90.0 | 0 | 7 | -5.23 | +0.37 |
| 5 | 112.5 | -3 | 6 | -5.71 | +3.32 |
| 6 | 135.0 | -5 | 5 | -5.49 | -2.37 |
| 7 | 157.5 | -6 | 3 | -6.22 | -5.70 |
| 8 | 180.0 | -7 | 0 | -5.61 | +1.33 |
| 9 | 202.5 | -6 | -3 | -5.78 | +6.56 |
| 10 | 225.0 | -5 | -5 | -5.26 | +0.69 |
| 11 | 247.5 | -3 | -6 | -5.76 | -3.98 |
| 12 | 270.0 | 0 | -7 | -5.23 | +0.35 |
| 13 | 292.5 | 3 | -6 | -5.70 | +3.17 |
| 14 | 315.0 | 5 | -5 | -5.49 | -2.54 |
| 15 | 337.5 | 6 | -3 | -6.23 | -5.84 |

The datasheet is `doc/datasheet.rst`. Every open item, with its figure and
reason, is in `signoff/pending`.

## Model

`model/rubiqa.va` is a Verilog-A model of the whole phase shifter for
OpenVAF. Its ports are those of `rubiqa`, in the same order, and `make model`
compiles it to `build/model/rubiqa.osdi`. The model holds:

- the input impedance, as a series resistance and a series inductance or
  capacitance that give the chain's S11 at 60 GHz;
- an input-referred noise voltage, and a tanh compression of the input voltage;
- a quadrature split made of two first-order all-passes, exactly 90° apart at
  60 GHz and flat to second order around it;
- the quadrature amplitude and phase imbalance at 60 GHz, and a delay (a
  first-order all-pass) and a pole in each of the I and Q paths, whose phase
  and gain at 60 GHz are taken out so that they only shape the band around it;
- the gain of each path as tanh of the predistorted control of its code
  magnitude, with that magnitude's own insertion phase, and the sign pin's
  inversion;
- a differential output source with its output resistance, whose common mode
  sits `v_drop` below vcc, and a resistive load on `iref`.

The code pins are read as smooth levels against vcc/2, so the model holds no
event and runs in AC, noise and transient analyses alike. It has no
temperature law, so a card describes the corner that it was fitted at.

The `model` testbench (`scripts/model.py`) characterises the transistors at its
corner, with the interpolator extracted. It runs the 16 nominal states from 57
to 64 GHz, the 60 GHz gain of every I code and every Q code in the chain with
the other path at code 0, the noise of state 0 at 60 GHz, and state 0 at −30
and −5 dBm. It then fits the parameters, writes the card
(`rubiqa_card.spice`) and the parameters with their units
(`rubiqa_card.json`) into its run folder, runs the model in the same
testbenches and prints the comparison with every parameter. A parameter that
is not finite or lies outside its physical range stops the testbench with an
error that names it. The gain of magnitude m is taken from codes +m and −m
together, so an offset common to both signs drops out. Only the difference of
the two paths' delays and of their poles can be seen in the chain, so the path
with the smaller of each gets zero.

Results from the sign-off run, `signoff run signoff/rubiqa.toml -j 8`
(interpolator extracted, the other blocks as schematics):

| Figure | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Phase agreement at 60 GHz (`phase_agreement_deg`) | at most 3° at typical | 0.40° | 0.46° | 0.52° | 0.79° | 0.67° |
| Phase agreement at 57 GHz | | 0.96° | 1.18° | 1.25° | 1.73° | 1.18° |
| Phase agreement at 64 GHz | | 0.97° | 1.18° | 1.08° | 0.61° | 0.48° |
| Model's own rms phase error at 60 GHz | at most 7° | 3.72° | 3.97° | 3.73° | 3.85° | 3.45° |
| Transistors' rms phase error at 60 GHz | | 3.72° | 4.05° | 3.73° | 4.05° | 3.62° |
| Mean gain at 60 GHz, model and transistors | | −5.54, −5.64 dB | −6.55, −6.64 dB | −9.26, −9.39 dB | −2.40, −2.48 dB | −5.07, −5.16 dB |
| Compression at −5 dBm, model and transistors | | 1.84, 1.84 dB | 1.67, 1.67 dB | 0.90, 0.90 dB | 3.53, 3.53 dB | 1.93, 1.93 dB |

The noise figure of state 0 is reproduced exactly, since the input noise is
fitted to it. The model matches the ratio of the two paths best at 60 GHz,
where the fit weights it most. Over the band the chain's quadrature and
amplitude ratio bend (at typical the Q path is 0.97° from 90° at 60 GHz and
up to 3.05° from it over the band, `quadrature`), which one delay and one pole
a path follow only on average. The agreement at the band edges is therefore up
to 1.7°, against 0.4 to 0.8° at 60 GHz.

Run the compiled model over all 256 codes at one frequency (the columns are
`code_i,code_q,s21_real,s21_imag,i_sign,q_sign`, and +0 and −0 are both code
0 with their sign bits kept):

```
python3 scripts/constellation.py --card CARD --frequency 60e9 --temperature 25 --output constellation.csv
```

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, OpenVAF and
`signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from
`signoff` is signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`. Python 3 with pip is used for the measurement scripts.

Set up, then build the netlists, the drawn core and its extraction, the
operating-point seeds and the compiled model, run every testbench once at the
typical corner and print the 16-state table:

```
make setup sim
```

Set up, then run the tests of the measurement code:

```
make setup test
```

Draw the interpolator core in Magic (`build/layout/interpolator.gds`), and
its picture:

```
make layout layout-png
```

## Code table

The nominal codes place the states on a circle of radius 7, which is not the
least phase error that the 256 codes allow. `python3 -m table search` picks,
from a constellation (a CSV with columns `code_i`, `code_q`, `s21_real`,
`s21_imag` at one frequency), the 16 codes with the least rms phase error
among the tables whose rms gain error is at most the specification's 1.0 dB.
Both figures are taken as the `sparam` testbench takes them. Because the
figures do not change when every code moves by whole states, the table is
turned so that state k lies nearest k·22.5° from code (7, 0). Of tables with
equal figures, the one with the lower rms gain error, then with the lower code
indices, is kept.

The search is exact. A full constellation holds 224 codes (signed codes −7 to
7 on each axis, without (0, 0)), and the search takes about a second on one,
even on random phases and gains.

```
make table        # build/table/table.csv, model at 60 GHz, 25 °C, typical
make table-map    # build/table/map.csv, that table from 57 to 64 GHz and -20 to 85 °C
make touchstone   # build/touchstone/rubiqa_stateKK.s2p, one a nominal state
```

`make table` and `make table-map` characterise the model with
`scripts/constellation.py`, from the card that the `model` testbench writes in
`build/signoff/sim/spec/model/typical/` (set `MODEL_CARD` for another card).
`make touchstone` reads the typical `sparam` run in
`build/signoff/sim/spec/sparam/typical/` and writes Touchstone 2.0 files, which
keep the 50 Ω input and the 100 Ω differential output as the two ports' own
reference impedances.

On the ideal linear constellation the search gives 0.462° rms phase error and
0.923 dB rms gain error, against 2.874° and 0.209 dB for the nominal codes.
With the Q axis turned by 10° it gives 0.847° against 4.270°. The tests hold
both answers, the first also by an enumeration of its own.

These make targets run outside CI, and their results are recorded in `doc/`:

| Command | What it runs | Recorded in |
|---|---|---|
| `make noise_contrib CORNER=slow_hot` | noise of each group of devices in the 0° state at one corner, and the noise figure without each group | `doc/noise.rst` |
| `make route_inductance` | the schematic chain at typical with the core's route lengths at 1 pH/µm in series | `doc/layout.rst` |
| `make crossings` | `sparam`, `quadrature`, `vga_law` and `function` at the crossing corners | `doc/crossings.rst` |
| `make bleed CORNER=slow_cold` | the bleed array from power-on, through the code steps, its headroom and ratio k, and the VGA input impedance against code, at one corner | `doc/bleed.rst`, `doc/design_review.rst` |
| `make bias` | the tail current and the power-on settling of the output common mode, the tails and vbn at the five corners | `doc/bias.rst`, `doc/datasheet.rst` |
| `make table-map` | the model's code table at 60 GHz, then its rms phase and gain error from 57 to 64 GHz at −20, 25 and 85 °C, with the model fitted at each temperature | `doc/datasheet.rst` |
| `make plots` | the datasheet's curves from the last sign-off run and the table map | `doc/*.png` |
| `make area` | the area of the whole IP, from the drawn core's area and the other blocks' netlists | `doc/datasheet.rst` |

`make signoff` runs the whole sign-off of `signoff/rubiqa.toml` (every corner,
20 mismatch samples where a row asks for them), and `.ci/run` also runs
`signoff/interpolator.toml`, the drawn core's own DRC, LVS, extraction and
layout fault; the two sign-off runs go side by side. Three runs of `.ci/run`
on a clean clone with an empty HOME, on one 8-core machine with nothing else
running, took 15.9, 20.9 and 21.2 minutes (954, 1256 and 1270 s, at commits
6466acb, cafa43f and e62cec8, the last of which held the block testbench in a
subcircuit). The same work ran up to 44 % slower in the last run than in the
first (the 105 `sparam` runs took 1901 and 2743 s of run time in all), so the
time depends on the machine and its load. In the last run the builds and the
operating-point seeds (`make benches`) took 3.1 minutes, the tests 0.4, the
rows of `signoff/rubiqa.toml` 15.3 minutes (920 s) with
`signoff/interpolator.toml` beside them, and the three circuit faults 2.3
minutes (136 s); the five `function` transients, 8.2 to 8.9 minutes each,
end the rows. At the commit before the `model` testbench's gain-law seeds, a
clean clone took 22.4 minutes on the same machine (with other simulations
beside it for part of the run), and the project's CI run elsewhere took 29.5
minutes (1770 s). With the bleed, a clean clone took 21.0 minutes (1260 s, at
commit d5cb7db, with other simulations beside it for part of the run), of which
the rows of `signoff/rubiqa.toml` took 12.9 minutes (774 s) and the three
circuit faults 1.9 minutes (111 s), and 13.8 minutes (826 s, at commit
00eab64) with nothing else running. `make sim` took 8.4 minutes on the same machine with the
seeds built, nearly all of it the `function` transient (8.1 minutes); it
prints the 16-state table whatever the rows give, and exits with `signoff
sim`'s status, which is 1 while a row misses at typical (today
`quadrature_error` and `quadrature_amplitude`, which `signoff/pending`
lists).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `rf_in` | input | 50 Ω, AC coupled | RF input |
| `out_p`, `out_n` | output | DC coupled, 0.26 to 0.65 V below vcc over the states and corners (`common_mode`) | Output into the next stage's 100 Ω differential input |
| `vcc`, `gnd` | supply | 3.3 V ± 5 % | Supply and ground (also substrate) |
| `iref` | input | 100 µA into the pin, pin near 0.9 V | Bias reference current |
| `i_sign`, `i_mag2`, `i_mag1`, `i_mag0` | input | 0 or vcc | I code, sign and magnitude (`i_mag2` is the MSB, sign high is negative) |
| `q_sign`, `q_mag2`, `q_mag1`, `q_mag0` | input | 0 or vcc | Q code |

## Files

| Path | Contents |
|---|---|
| `cells/` | Leaf schematics (xschem): `balun`, `hybrid`, `interpolator`, `predistortion`, `dac`, `bias`, `bleed`, and the inductor symbol |
| `layout/` | Magic script that draws the interpolator core |
| `model/` | Verilog-A model of the whole phase shifter |
| `spice/` | Top level `rubiqa` with estimated wire loads, the inductor model (Q = 13 at 60 GHz) and the wire-load switch for the schematic or extracted core |
| `benches/` | ngspice testbenches, their shared fixture, and the configurations of the runs outside sign-off (crossing corners, core as a schematic) |
| `scripts/` | Figures from the testbench data, the code-pin drivers, the operating-point seed, the state table, the noise contributions, the route inductance, the layout picture, the datasheet plots, the area estimate, the model fit, the model's constellation and the bleed checks |
| `table/` | Code-table search, its map over frequency and temperature, and the Touchstone writer |
| `signoff/` | Sign-off configurations (`rubiqa`, `interpolator`), the locked limits and the pending list |
| `doc/` | Datasheet and its curves, design review, design failures, layout, noise and crossing runs, bleed array |
| `tests/` | Tests of the measurement code and the code table, with their cases, and the planted layout fault |

## Testbenches

Every testbench drives the circuit from a 50 Ω source, loads it with 100 Ω
differential, feeds the code pins through 1 kΩ and takes the bias reference
from a 100 µA bench source. The figures follow these definitions.

- Phase error of state k: its S21 phase less that of state 0, less k·22.5°,
  wrapped to ±180°. The rms is taken over the 16 states after the mean error
  is removed, and the figure is the worst over 57 to 64 GHz in 0.5 GHz steps.
- Gain error: the rms of the 16 gains in dB about their mean, at 60 GHz.
- Noise figure: from `.noise` at 60 GHz with the source at 290 K and a
  noiseless load, worst of the 16 states.
- Function: from power-on, 10 ns of settling, then a −25 dBm tone while the
  16 codes are stepped through the pins, 0.75 ns each. A state counts when its
  phase lies within ±11.25° of k·22.5° and its amplitude within 3 dB of the
  mean, measured over the last 0.2 ns of the state.
- Input P1dB: 0° state, a 0.5 ns tone a level with the transient step held at
  0.25 ps, measured from 0.2 ns on. The levels are −30 dBm (the small-signal
  reference), −10 dBm and −5 dBm, never higher. Past 1 dB compression the
  bracket is halved until it is at most 0.5 dB wide, and the figure is
  interpolated in it. Without compression the highest level is printed as a
  lower bound.
- Stability: the Edwards-Sinsky µ factor from 1 to 150 GHz in all 16 states.
- Model agreement: the phase of each state relative to state 0, model less
  transistors, as an rms over the 16 states at 60 GHz (57 and 64 GHz are
  printed beside it). The model's own phase error is taken as for the
  transistors, at 60 GHz only.
- Quadrature: S21 of state 4 (Q alone at full scale) over S21 of state 0 (I
  alone), from 57 to 64 GHz. The quadrature error is its phase less 90° and
  the amplitude error its magnitude in dB, each the worst over the band.
- Output common mode: (v(out_p) + v(out_n))/2 at the operating point of each
  of the 16 states. The figure is its range over the states.
