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

```
            balun           hybrid + VGA input match   interpolator
 rf_in ──> [50 Ω to   ]──> [two lumped    ]──I──> [VGA I ]──┐
           [39 Ω diff ]    [90° hybrids   ]──Q──> [VGA Q ]──┴─> load ──> out_p, out_n
                                                    ^    ^
                               predistortion I ─────┘    └──── predistortion Q
                                     ^                               ^
                                DAC I (i_sign, i_mag2..0)       DAC Q (q_sign, q_mag2..0)
                      bias (iref from the bench) ──> tails, input-pair bases, DAC unit current
```

## Results

RESULTS_TABLE

The 16 nominal states at 60 GHz (`make table` after `make sim`, schematic,
typical):

STATE_TABLE

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice and
`signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from
`signoff` is signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`. Python 3 with pip is used for the measurement scripts.

Set up, then run every testbench once at the typical corner and print the
16-state table:

```
make setup sim
```

Set up, then run the tests of the measurement code:

```
make setup test
```

`make signoff` runs the whole sign-off (every corner, 20 mismatch samples
where a row asks for them), as `.ci/run` does. CI_TIME

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `rf_in` | input | 50 Ω, AC coupled | RF input |
| `out_p`, `out_n` | output | DC coupled, about vcc − 0.6 V | Output into the next stage's 100 Ω differential input |
| `vcc`, `gnd` | supply | 3.3 V ± 5 % | Supply and ground (also substrate) |
| `iref` | input | 100 µA into the pin, pin near 0.9 V | Bias reference current |
| `i_sign`, `i_mag2`, `i_mag1`, `i_mag0` | input | 0 or vcc | I code, sign and magnitude (`i_mag2` is the MSB, sign high is negative) |
| `q_sign`, `q_mag2`, `q_mag1`, `q_mag0` | input | 0 or vcc | Q code |

## Files

| Path | Contents |
|---|---|
| `cells/` | Leaf schematics (xschem): `balun`, `hybrid`, `interpolator`, `predistortion`, `dac`, `bias`, and the inductor symbol |
| `spice/` | Top level `rubiqa` with estimated wire loads, and the inductor model (Q = 13 at 60 GHz) |
| `benches/` | ngspice testbenches and their shared fixture |
| `scripts/` | Figures from the testbench data, the code-pin drivers and the state table |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and design failures |
| `tests/` | Tests of the measurement code, with their cases |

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
  16 codes are stepped through the pins, 1 ns each. A state counts when its
  phase lies within ±11.25° of k·22.5° and its amplitude within 3 dB of the
  mean, measured from 0.5 ns to 1 ns into the state.
- Input P1dB: 0° state, 1 dB steps from −30 dBm, stopping at the first level
  past 1 dB compression and never above −5 dBm. Without compression the
  highest level is printed as a lower bound.
- Stability: the Edwards-Sinsky µ factor from 1 to 150 GHz in all 16 states.
