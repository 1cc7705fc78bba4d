Design failures
===============

Each entry gives what failed, why, and what was changed. The runs named here
are development decks at the corner given, unless a testbench is named.

Input pair starved by the base bias
-----------------------------------

In the first interpolator bench the input-pair emitters sat at 0.04 V. The
base-bias replica subtracted the quad's VBE as well as the diode's, so the base
was one VBE too low. The input transistor and a quad unit run at the same
current density, so their VBEs cancel, and the base voltage is now
vcc − V_pd − I_q·R_q − 0.8 V.

Quad barely steering with short diode legs
------------------------------------------

With a 361 Ω leg on each diode unit, the quad's emitter resistors held the
code-7 split near 0.64 and the gain at code 7 was −13 dB (slow_hot). The
diode legs must carry the same I·R drop as the quad, scaled by the current
ratio, before the quad follows the DAC. A 1.94 kΩ leg doubled the gain.

VGA input far from the planned impedance
----------------------------------------

The hybrid was first sized for the planned VGA input of 55 − j231 Ω. The
simulated input of an Nx = 8 pair at 3 mA with 20 Ω degeneration is
11.8 − j90 Ω at 60 GHz (typical), so the hybrid was rebuilt on the simulated
value with Zh = 19.5 Ω and a series match inductor of 249 pH at each port.

Mixed high-pass and low-pass hybrid
-----------------------------------

A branch-line hybrid with capacitive arms needs fewer inductors and lost
0.8 dB less, but loss in the inductor arms only gave ±2 dB of amplitude slope
and 8° of quadrature error. The all-low-pass form replaced it.

Bias feed at the base node
--------------------------

A 5 kΩ feed resistor at the base node costs about 0.8 dB, because the base's
parallel-equivalent input resistance is near 700 Ω. The feed was moved ahead
of the match inductor, where the impedance is near 20 Ω, and costs 0.03 dB.

Source temperature in the noise testbench
-----------------------------------------

The first noise testbench held its 50 Ω source at 290 K with the resistor's
instance parameter temp = 16.85. On the matched attenuator of the known-answer
case it read 8.04 dB for a 7.66 dB loss, because the source then made the noise
of about 317 K. The source is now noiseless and its 290 K noise is added in the
figure, F = 1 + N_in/(4kT0·Rs). The attenuator itself is held at 290 K with
dtemp, which ngspice honours.

Negative codes in the state table
---------------------------------

The first sparam run read a code table of the wrong length, because ngspice's
compose reads "0 -3" as a difference. Negative entries are bracketed.

Input amplitude of the compression sweep
----------------------------------------

Altering the sine's coefficients with alter @vsource[sin] also wrote them into
the source's pulse coefficients (ngspice's show command lists both), so the
source's waveform could not be trusted. The amplitude is now a parameter
changed with alterparam and reset.

Insertion phase moving with the code
------------------------------------

With 80 Ω on every quad unit (20 Ω a transistor), the 60 GHz insertion phase of
the I VGA moved 11° over the nominal magnitudes 3 to 7 and 14.6° over all codes
(typical). The input transistor's collector node sees the two quad halves in
parallel, and with large emitter resistors that impedance rises from about
23 Ω to 37 Ω as the quad steers, which moves the node's pole. With 12.5 Ω units
and 790 Ω legs the spread over 3 to 7 is 1.7°, and the law error fell from
0.53 to 0.21 LSB, because a smaller quad resistance also bends the law less.

S-shaped gain law
-----------------

With the large quad emitter resistors no single leg value made the law
straight: the best, 1.94 kΩ, left 0.53 LSB at typical and 0.95 LSB at slow_hot,
expansive at low codes and compressive near full scale. Smaller quad resistors
fixed it (see above).

Dead bias at the first operating point
--------------------------------------

The first sparam run found no output in the states with a code of +7. The
first Newton solve from zero ran the reference pin to −462 V and settled on a
state with every bias current off, and the later states, which start from the
previous solution, escaped it. The testbenches now start Newton from the
typical operating point of the current netlists (``scripts/seed.py``).

Operating points failing at the hot corners
-------------------------------------------

With that single seed, every state after the first still needed gmin stepping,
because each operating point restarts the junctions from their defaults and the
seed was state 0's. At slow_hot and fast_hot with mismatch a sparam run took 5
to 7 minutes, and some states failed outright: the HBT thermal network went to
NaN in Newton, and ngspice's transient fallback stalled at zero collector
current. The seed then held the typical solution of all 16 states, chosen per
state by the parameter seed_state with alterparam and reset.

With the extracted core this was not enough. A slow_hot sparam run took 7 to 10
minutes, and in CI one slow_hot mismatch sample gave no figure after 30
minutes. Every operating point at slow_cold, slow_hot and fast_hot printed
"The temperature limiting function received NaN" and fell back to gmin
stepping, about 15 s each. A seed solved at slow_hot on the schematic core did
not help, nor did seeding the extracted emitter nodes. Seeding the self-heating
node (t) of each extracted HBT as well removed the NaN and the gmin stepping.
The extraction renames every device, so a seed from the schematic never
reached those nodes. ``scripts/seed.py`` now solves the chain and the block
testbench on the extracted core (from ``signoff extract``) and on the
schematic core, at all five corners, from the typical solution. The nodesets
are fixed values in ``.if`` blocks that ``seed_corner`` and ``seed_state``
select, so that a node of the other core only draws a warning, and
``seed_corner.ctl`` sets ``seed_corner`` from the run's supply and
temperature. A slow_hot sparam run now takes 45 s instead of 402 s, with the
same figures.

Follower VCE over the limit
---------------------------

After the bias cell was reworked, the function testbench read 1.67 V of VCE at
typical on the vref_mag follower, whose collector sat on vcc. A diode-connected
HBT now feeds its collector, which brings its VCE to about 0.85 V.

Slow bias start-up
------------------

The first bias cell needed about 30 ns from power-on, because the 100 µA
reference charged about 1.8 pF of DAC unit gates, and at 10 ns the tails were
at 24 to 43 % of their current. The function testbench, which starts its states
10 ns after power-on, found 5 of 16 states in their bins. The DAC's half-unit
sinks were cut to 4u/1u, the reference is buffered by a 400 µA copy with
cascodes, and every bias output now settles within 8 ns at every corner, for
1.35 mA more supply current.

Code-step glitch of the DAC
---------------------------

The code pins' edges coupled through the switch gates into the reference
lines, which bounced 250 to 470 mV, and the output needed 1.7 ns to come within
0.5 LSB. The sign path also starved at code 0. The fixed unit now always flows
through a sign pair, the pin-side magnitude switches are half as wide, and the
references are fed harder and bypassed. The output is within 0.12 LSB 0.5 ns
after an edge at typical and within 0.31 LSB at fast_hot.

Replica off the real leg
------------------------

The first replica for the input-pair base used a placeholder leg of 400 Ω, while
the predistortion leg was 1.94 kΩ and later 790 Ω, which would have moved the
input-pair VCE by up to 77 mV. The replica now uses the predistortion cell's own
leg and the quad's 12.5 Ω drop scaled to its current.

Reference mirror tracking the supply
------------------------------------

Feeding the DAC's gate reference from a fast PMOS mirror first gave a DAC total
of −2.5 to +4.4 % across the corners, because the mirror's drains moved with
vcc. Cascodes on bias stacks fed from vcc, not from the mirror, brought it to
−0.4 to −0.8 % without a feedback loop.

Block testbench operating point at fast_hot
-------------------------------------------

The ``vga_law`` testbench at fast_hot gave no figure: the operating point of
the third code (I code −5) failed in gmin stepping and in the transient
fallback after 4.6 minutes. The block testbench had one seed, the typical
solution of I code +7, and every code started Newton from it, so the negative
codes started with the predistortion nodes swapped. ``scripts/seed.py`` now
also solves the block testbench for each of its 15 codes at typical, and
``vga_law`` selects the seed of its own code with ``seed_state``, as the chain
testbenches do per state. The fast_hot run now takes 17 s and gives its figure
(``signoff sim signoff/rubiqa.toml vga_law --corner fast_hot``).

Compression sweep setting the CI time
-------------------------------------

``p1db`` took about 20 minutes of CI's 30 on one core, because the input does
not compress by 1 dB below −5 dBm and every 1 dB level was a full transient.
The sweep then rose in 5 dB steps from −30 dBm, never above −5 dBm, and once a
level was past 1 dB compression it halved the bracket until it was at most
0.5 dB wide. That still took 28 minutes with the extracted core, eight levels
of 1.5 ns each. The gain of every level is settled within 0.03 dB 0.2 ns after
the tone starts, so each level is now 0.5 ns long and measured from 0.2 to
0.5 ns, and the sweep goes from the −30 dBm reference straight to −10 dBm. At
typical it runs seven levels in 2.8 minutes and gives −5.38 dBm
(``signoff sim signoff/rubiqa.toml p1db --corner typical``).

Quadrature moving with mismatch and corner
------------------------------------------

In the first cut the angle between the 90° and 0° states moved from −1.8° at
typical to −10.7° at fast_cold and −22° in one fast_cold mismatch sample (60
GHz), and every failing mismatch sample and the three failing ``function``
states at fast_cold were this error. Two causes were found. Each input pair was
one Nx = 8 instance a side, and the kit draws every npn13G2 instance's area
with its own 10 % spread, which the series-resonated VGA input turns into
degrees. The corner term came from the hybrid's isolated-port loads in rsil,
which fall by 26 % at fast_cold and rise by 35 % at slow_hot and move the
quadrature by about 1° an ohm. The hybrid's own capacitors at the bcs corner
add about 4° at 57 GHz, and the VGA inputs themselves little.

The input pairs and tails are now separate Nx = 1 units, each with its own
emitter resistor, and the isolated-port loads are rppd (±10 %, +170 ppm/K).
The hybrid's values were re-centred over the five corners. On the schematic
the worst of 20 mismatch samples fell from 9.88° to 5.36°, and fast_cold
lands all 16 states in ``function``. A single-section lumped branch-line did
not hold ±3° and ±0.5 dB against the capacitor corner in a search over its
values, so the project rows ``quadrature_error`` and ``quadrature_amplitude``
stay open.

Extracted core losing gain
--------------------------

With the drawn interpolator in the chain the mean gain fell from −5.1 dB to
−9.2 dB at typical and −12.7 dB at slow_hot, below the −10 dB limit. The
extraction puts about 15 fF on each input-pair base net (the schematic
estimate was 6 fF) and 33 fF on each output. The shunt capacitance at the
base lowers the input resistance that the series match sees, so the 249 pH
match over-resonated it. A sweep of the match with the extracted core
(scaled together, then the I and Q values apart) set it to 183 pH for I and
172 pH for Q. Any difference between the two moves the quadrature by about 6°
per 10 pH, so they scale together. The mean gain is then −5.5 dB at typical
and −6.9 dB at slow_cold. The layout was also reworked against this loss
(resistors under their transistors, one input-pair row, gnd tracks between
the differential tracks), which brought the one-state probe from −22.7 dB to
−9.3 dB before the match was changed.

Dummy transistors stalling the operating point
----------------------------------------------

The first layout closed every row with a dummy npn13G2 on each end, 32 in
all, with every terminal on gnd. With the extracted core every operating
point then needed gmin stepping, and a typical ``sparam`` run took about ten
minutes instead of half a minute. Each singular-matrix warning named one of
the dummies: an HBT with no collector current stalls the kit's self-heating
model, as the other kit notes warn. Seeding the extracted core's own nodes did
not help while the dummies were there, and its larger seed file slowed every
``reset``. The row ends now keep an empty tile with the gnd bus tap and no
transistor. A typical ``sparam`` run with the extracted core takes 31 s again.
Dummies that carry a trickle current (diode-connected from a shared feed of
about 1 µA each) would restore the row-end matching and are listed in
``signoff/pending``.

Function testbench setting the CI time
--------------------------------------

The ``function`` transient (26 ns) took 36 minutes at typical and 47 at the
slow corners with the extracted core. The truncation error holds the step near
0.43 ps while the tone is on, so the 1 ps cap only slowed the 10 ns of
power-on, and SPARSE 1.3 took about 10 ms an iteration to load and factor the
3334 equations. Two cheaper integrations were tried on the first 2 ns of tone.
With reltol 1e-3 the step grew to 1.2 ps, but gear's damping then took 3.6 dB
off the output and moved its phase by 32°. With trtol 20 the output was 0.5 dB
low and 6° late. Neither was kept.

The KLU solver cut the factor time from 98 s to 13 s on the same run and gave
the same waveform. It had been rejected earlier because it aborted sp and
.noise. The cause was one seed: KLU refuses a ``.nodeset`` on a node that
touches only kit resistors (the bias cell's ``quad`` node between two rsil
bars), since their model leaves no diagonal element there, and the run then
stops with "out of memory". ``scripts/seed.py`` now leaves such nodes out, and
every bench runs with KLU. The step cap is 10 ps, so power-on takes about 1000
steps, and each state lasts 0.75 ns, measured from 0.55 ns after its code
edge. The states settle within about 1° 0.65 ns after an edge at slow_hot,
the slowest corner. ``function`` now takes about 9 minutes at typical.


Gain law bowing with temperature
--------------------------------

With the extracted core the gain law of one VGA was 0.21 LSB from a straight
line at typical but 0.47 LSB at slow_hot, 0.34 LSB at slow_cold and 0.34 LSB
at fast_hot. It bowed compressive when hot (codes 4 to 6 high) and expansive
when cold. The diode legs were all rsil, 648, 754 and 896 Ω at −20, 25 and
85 °C in the kit's model (+3100 ppm/K), while the quad's own resistance, its
12.5 Ω rsil unit resistor plus the ohmic emitter resistance, which falls with
temperature, stays near 41 Ω at all three. The leg therefore rose 38 % against
a flat quad. The best all-rsil leg at each corner barely moved in ohms, so the
leg needed a material with a far smaller temperature coefficient but the same
spread over the resistor corners as the quad's re follows the HBT corner.
rppd alone (±10 %) did not spread enough: 0.42 LSB at fast_cold. Each leg is
now rsil in series with rhigh (0.5 × 24.6 µm and 4 × 0.93 µm, 711 Ω at 25 °C),
in the predistortion cell and in the bias replica alike. A first mix of 692 Ω
straightened the law further but brought the slow_hot mean gain to −10.09 dB,
since the compressive law had been worth about 0.5 dB there.

The law is now 0.15, 0.24, 0.21, 0.17 and 0.09 LSB at typical, slow_cold,
slow_hot, fast_cold and fast_hot (``signoff sim signoff/rubiqa.toml vga_law``
at each corner). What remains at slow_cold is an S-shape that no single leg
value removes. The price is margin elsewhere. The slow_hot mean gain is
−9.94 dB, and at the crossings of the resistor corner against the HBT corner
the law and the gain get worse, because the new leg follows the resistor
corner more strongly than re follows the HBT corner (``crossing_gain`` in
``signoff/pending``). The slow_hot tail current is also 10 % low (5.59 mA
against 6.25 mA at typical), because the 20 tail units draw 18 µA of base
current from the reference branch there. Base-current compensation of that
mirror was built later (see Tail current low at slow_hot).

Model fit on its bounds
-----------------------

The first fit of the model's I and Q paths settled on its bounds (10 dB and
−45° of imbalance, 50 ps of delay), because its finite-difference steps were
as large as the parameters themselves, and the model's noise deck stopped
since ``.noise`` refused KLU (it now sets SPARSE for that deck). With the
times in picoseconds the fit still came out degenerate, because the chain's
gain falls 2.4 dB from 57 to 64 GHz, more than one pole can follow. The fit
now takes the ratio of the Q path to the I path, weights 60 GHz three times,
sets the gain at 60 GHz alone and gives each code magnitude its own insertion
phase. With the gain law taken from the block testbench it agreed within
0.68° at typical. Taken from the chain itself it agreed within 0.26°, but the
imbalance then sat at ±45° at the slow and fast corners, where large poles
cancelled the rotation. Each path's delay and pole are now normalised out at
60 GHz, so the imbalance and gain parameters are the 60 GHz values, and the
fit gives 0.19° to 0.29° at the five corners (``model`` in the sign-off run).

Code-table search running out of memory
---------------------------------------

A breadth-first branch and bound over every window of the table search took
3.4 s on the ideal constellation, and with a gain window of 0.2 dB it ran out
of memory. The search now starts from a greedy table inside the gain window
and expands its partial tables in slices, best first, which bounds the memory.
A 0.05 dB window takes 1.3 s, and random phases and gains 0.6 s. The answers
were compared with full enumeration on 60 random sparse constellations at
four gain windows, with no difference.

I DAC fault that did not converge
---------------------------------

The planted I DAC fault first wired the mag2 bit to split equally. It raised
the rms gain error to 2.9 dB at typical, but with the rsil and rhigh diode
legs its operating point failed at fast_cold (gmin and source stepping, then
the transient fallback), so the faults check counted no catch. The fault now
wires the mag1 bit, whose circuit converges at every corner and still fails
``gain_error`` by 0.45 to 0.65 dB.

Crossing run starting from another process's seed
-------------------------------------------------

``vga_law`` at the crossing fast_hot_low (ff, 3.135 V, 85 °C) gave no figure
with the rsil and rhigh diode legs: one operating point failed in gmin and
source stepping and in the transient fallback. ``seed_corner.ctl`` picks a
seed by supply and temperature alone, so this ff crossing starts from the
slow_hot (ss) seed, and that was taken for the cause. It was not enough to
explain it: the same testbench at slow_hot and fast_hot, from their own seeds, also sent all 15
codes into dynamic gmin stepping (106 s and 72 s in CI against 18 s at
typical), while the seed's own deck of the block converged at slow_hot with
none. The difference was in the deck that signoff writes: ``benches/block.spice``
instantiated the drawn cell at its top level as ``xcore``, and signoff renames
every path below a top-level instance of a drawn cell, as if the cell's inner
hierarchy were flattened (``v(xcore.xqiref.t)`` became ``v(xcore.xqiref_t)``).
The extracted core keeps the kit's HBT subcircuits, so the renamed nodesets
named nodes that do not exist, and the thermal nodes of the tail mirrors'
reference HBTs started at zero. The chain's testbenches hold the core two
levels down (``xdut.xcore``) and were never renamed. The block is now a
subcircuit of its own, instantiated as ``xblock``: ``vga_law`` at slow_hot took
19 s with no gmin stepping and the same law error (0.2123 LSB), and
fast_hot_low, still from the slow_hot seed, gives 0.096 LSB
(``doc/crossings.rst``).

Model testbench that held the end of CI
---------------------------------------

The ``model`` testbench took 108 s at typical, in five decks run one after
another: the I and Q gain laws 38 s and 24 s, the compression transient 29 s,
the chain 15 s. Each gain-law code started its operating point from the seed
of the axis state of its sign, so 13 of the 15 I codes at typical went into
dynamic gmin stepping. In CI its five corners came last among the rows, and
the short-bank fault's copy ran them again on the two cores that the faults
check gives each of three faults (281 s of faults). ``scripts/seed.py`` now
also solves every gain-law code of the chain on the extracted core at every
corner (``build/benches/nodeset_law.spice``, under ``seed_state`` 16 to 45),
and ``scripts/model.py`` runs the five transistor decks three at a time, each
ngspice run on one thread. At typical the command took 25 s (the I and Q
laws 12.6 s and 12.4 s, compression 22 s, chain 12 s), with the same fit:
``model_agreement`` 0.2605° against 0.2605° (``signoff sim
signoff/rubiqa.toml model --corner typical``).
The seeds run longest first and take about 2.2 minutes of ``make benches``.

Main job that stopped before its table
--------------------------------------

``make sim`` ran ``signoff sim`` and then ``make states``, but ``signoff
sim`` exits 1 whenever a row misses at typical, and ``quadrature_amplitude``
(1.04 dB, pending) does, so make stopped there and the 16-state table that the
README promises was never printed. The recipe now keeps ``signoff sim``'s
exit status, prints the table, and exits with that status, so a missed row or
a failed run still fails the job (8.4 minutes on one 8-core machine).

Bleed switch above its source
-----------------------------

The first bleed array put each magnitude-pin switch between vcc and its
current source. In a code whose bit is high, both PMOS devices of that weight
are off and the node between them has no DC path, so its voltage was
undefined. The seed solve of the chain at code 5 fell into gmin stepping,
source stepping and then ngspice's transient operating point, and did not end
within five minutes. The switch now sits below its source: an off weight's
source only pulls its own drain up to vcc, every node has a DC path, and the
seeds of every state solve in 10 to 60 s a corner (``make benches``).

Main job without the model
--------------------------

On a clean clone, ``make setup sim`` ran every testbench but printed
``model_agreement`` and ``model_phase_error`` as not measured, because
``build/model/rubiqa.osdi`` was only built by ``make model``. ``make sim`` now
builds the model before it runs the testbenches.

Bleed sources in triode at slow_hot
-----------------------------------

With switches of 1 µm a bleed unit (0.45 µm long), the code-0 array at
slow_hot dropped 0.51 V across its switches at 1.15 mA, and the current
sources sat at a VDS of 0.59 V against a VDSAT of 0.74 V. At that corner the
common-emitter node is 1.50 V below vcc and the isolating resistor takes
0.44 V of it, so the switch has little room. The switches are now 2 µm a unit
at the 0.4 µm minimum length of the 3.3 V PMOS, which drop 0.25 V there and
leave the sources 90 mV in saturation. The mag2 pin's 10 to 90 % edge through
the bench's 1 kΩ grew from 0.23 to 0.34 ns.

Bleed gate too slow for power-on and code steps
-----------------------------------------------

The bleed gate vbp was a PMOS diode of three bleed units at 150 µA. It carries
about 0.67 pF of bleed gates, so once vbn was up it slewed at 0.2 V/ns and
then settled with a 2.2 ns time constant: at typical the bleed stood at 78 %
of its value 10 ns after power-on and was not within 1 % by 16 ns. A code step
moves the sources of each switched weight between saturation and a VDS of
zero, which kicks vbp by 20 to 35 mV, and the diode took about 2 ns to
restore it. Twice the diode current (0.5 mW more) reached 1 % at 11.2 ns and
still left 2.8 % at the end of a state. A diode fast enough for both needs
well over 450 µA, and the design stood at 54.09 mW against the 55 mW limit.
vbp is now driven by a class-AB follower pair inside a loop: MBD senses vbp
against the 150 µA reference at bref, QBF pulls vbp up and MBP pulls it down,
with about 60 µA standing. The bleed is within 1 % 8.9 ns after power-on at
typical, and a kick recovers in a few hundred picoseconds.

Bleed gate driver that wound up at power-on
-------------------------------------------

The first driver had its compensation capacitor from bref to ground. bref then
started at 0 V, so the driver pulled vbp down until MBD had charged bref by
2.4 V, and vbp went 110 mV past its value, which put the bleed 20 % high at
8 ns. With the capacitor to vcc, bref starts at the supply and the bleed
starts off, and RBX in series damps the loop (16 mV past its value at
typical). A reference sink tied to tail_i instead of vbn, an HBT unit at half
the density of a tail unit, led the tails during the ramp (the bleed reached
1.37 times the input transistor's current), because its larger emitter
resistor gave it a larger share of its current at a low tail_i. It also
carried the tails' own thermal drift, 2 % at 10 ns.

Bleed ahead of the tails at slow_cold
-------------------------------------

At slow_cold the tail units reach 0.26 mA 3.5 ns after power-on, fall back to
0.04 mA as they heat, and only come up from 6 ns on (tail current at half its
value at 8.3 ns, within 1 % at 15.6 ns). The bleed follows vbn, which is up by
4 ns, so it exceeds the input transistor's current from about 6 to 7.5 ns
(1.70 times at the peak). The diode that the driver replaced did the same
(2.8 times at 6 ns). Delaying the reference with 10 kΩ instead of 5 kΩ kept
the ratio under 0.88, but the bleed then took 15.7 ns at slow_cold and 13.6 ns
at typical to come within 1 %. This is still open. It needs either a tail
start that does not stall at −20 °C, or a bleed reference that is limited by
a copy of the tail current.

Tail current low at slow_hot
----------------------------

The tails ran 10.8 % below their typical current at slow_hot (5.57 mA against
6.24 mA) and 3.9 % above it at fast_cold. The operating points of state 0 at
the five corners (schematic core) split the error three ways. The 21 bases on
``tail_i`` took 2.9 % (fast_cold) to 17.8 % (slow_hot) of the 104 µA that the
PMOS mirror delivered, since β fell from 2150 to 307. The PMOS output, at
2.2 to 2.6 V of source-drain voltage against the diode's 1.0 to 1.1 V, gave
3 to 4 % more than the diode, which moved only ±1 % over the corners. The mirror
ratio moved from 3.19 to 3.28, because the VT ln 3 between a 100 µA
reference and 300 µA units does not follow the rsil corner as the emitter
drops do. The base current was the cause. Each tail's bases now have their
own port (``tail_base_i``, ``tail_base_q``), driven by a follower in the bias
cell, and the reference carries 150 µA, which halves the ratio's rsil
sensitivity. The tails are within −1.5 % and +1.8 % of typical
(``doc/bias.rst``), and the supply power at typical rose by 0.7 mW to about
54.3 mW.

Tail follower over the HBT voltage limit
----------------------------------------

The first follower had its collector on vcc and the reference its collector
on the follower base, two VBE above its emitter. At fast_cold the follower's
VCE was 2.5 V and the reference's 1.6 V, both over the 1.5 V of ``hbt_vce``,
and the reference showed a negative base current from avalanche. Two
collector diodes shared by both followers now hold the follower VCE to 0.5 to
1.2 V, and the reference collector sits below the follower base (see below).

Tail follower loop peaking
--------------------------

A 5 kΩ resistor between the follower base and the reference collector, to
bring the reference's VCE near 1 V, put a pole at about 0.7 GHz into the
follower loop. The impedance at the follower base peaked tenfold at 1.7 to
2.6 GHz. A diode in its place removed the pole, and 0.2 pF on the follower
base (CHI, CHQ) removed the remaining 1.5-fold peaking. The diode was
replaced by the cascode of the next entry, which keeps the loop free of
peaking at every corner.

Tails creeping after power-on
-----------------------------

With the diode, the reference worked at about 0.75 V of VCE at every corner,
while the tail units' VCE follows the supply from 0.36 V (slow_cold) to
1.05 V (fast_hot). At fast_hot the units heated 2.5 K more than the reference,
and the tails crept up with the 4.9 ns thermal time constant to 1 % of their
final current only at 11.7 ns. A fixed 1.9 kΩ drop in its place raised the
reference's VCE and heating at every corner, which fixed fast_hot but made the
reference hotter than the units at slow_cold, so that the tails settled
before ``vbn`` there. The reference collector now sits one VBE below
``vbin``, through a cascode HBT (QCI, QCQ), so the reference sees a unit's
VCE at every corner and the units heat at most 1.8 K more.

Input-pair bases slow at power-on
---------------------------------

At slow_cold the tail units stayed saturated, their collectors under 0.2 V,
until 12 ns after power-on, and the output common mode came within 10 mV only
at 12.1 ns (``benches/power_on.sp``, schematic core). The input-pair bases are
fed from ``vbin`` through 5 kΩ behind the hybrid's 1 pF coupling capacitors,
a 6 ns time constant, and the tails have the least headroom at slow_cold. The
feed is now 2.5 kΩ, which costs 0.06 dB of mean gain and 0.05 dB of noise
figure at slow_hot. 3.3 kΩ left the tails at fast_hot within 1 % only at
10.0 ns, because the units' VCE and heating still followed the bases there.

Drift testbench from an unsettled bias
--------------------------------------

``drift`` at typical needed dynamic gmin stepping in 27 of its 32 operating
points and the transient fallback in one. The deck did not include
``seed.ctl``, so every state started from state 0's seed at 25 °C, and no
seed existed for the typical supply at 85 °C. ``scripts/seed.py`` now solves
the chain at the typical corner at 85 °C as a sixth seed corner
(``--typical-temperatures 85``), and ``drift`` includes ``seed.ctl`` for each
state. The reset in ``seed.ctl`` restores the deck's own temperature, so the
deck sets ``option temp`` before it, for ``seed_corner.ctl`` to read, and
again after it. All 32 operating points now converge without gmin stepping,
and the phase drift is 0.31° (``signoff sim signoff/rubiqa.toml drift
--corner typical``).

States 7 and 15 at the edge of their bins
-----------------------------------------

With the bleed in the chain, the ``function`` testbench at typical counted 14
states: states 7 and 15 landed at −11.8° and −11.4°, against ±11.25°. The
bleed moves the gain law, and the settled S-parameters already put state 7 at
−9.0° from state 0 (phase error 5.36° rms at typical, 5.29° with the bleed as
first drawn, 3.61° before the bleed). The transient adds 2.3 to 2.8°, of which
about 0.4° comes from the wider bleed switches on the magnitude pins. The gain
law was then retuned with the bleed (diode legs, bleed weights, the DAC's
fixed units and the hybrid), and the sign-off run counts 16 states at every
corner, with a settled phase error of 4.26° at typical.

Diode legs left at 711 Ω under the bleed
----------------------------------------

With the code-following bleed in place and the diode legs still at 711 Ω,
the extracted core's law read 0.49 LSB at typical (codes 3 and 4 at 3.45 and
4.45) and its phase error 5.29°. A bled quad runs on less current at the low
codes, so its own emitter drop is smaller and the legs over-correct there. The
legs are now shorter, and the bleed weights and the fixed DAC units were
retuned with them.

Legs shortened alone
--------------------

Legs scaled to 0.7 of 711 Ω, with the DAC's fixed half-units halved,
straightened the law at typical (0.15 LSB on the extracted core), but the
mean gain at slow_hot fell to −10.68 dB, against the −10 dB limit. Legs at
0.8 and above, with the old rsil and rhigh mix, gave the gain back but read
0.41 to 0.47 LSB at slow_cold. The legs alone cannot hold both rows, so the
gain was recovered elsewhere: quarter fixed units, an rsil-heavy leg mix and
a shorter series match.

Bleed moved onto codes 4 to 6
-----------------------------

Bleed weights of 14, 21 and 14 units (bits 0, 1 and 2) gave the lowest phase
error at typical, 3.39° with the hybrid retuned, because code 3 then leads and
codes 5 and 6 lag. The ``vga_law`` testbench read 0.38 LSB at slow_cold, with
code 4 at 4.37 on its 35 units. At slow_cold the law of a code rises by about
0.02 LSB for each unit of bleed that it carries. The weights are now 7, 17
and 25 units, which keep codes 4 and 5 near their original 21 and 14 units.

Amplitude taken out with the isolated-port loads
------------------------------------------------

A 26 Ω isolated-port load with 175 pH on the I side and 180 pH on the Q side
cut the Q excess at 60 GHz to 0.10 dB and the 60 GHz phase error to 2.93°,
but the quadrature bowed to −6.6° at 64 GHz and the worst phase error over
the band was 3.81°. Above about 24 Ω the load bends the quadrature over the
band faster than it moves it at 60 GHz. With the I match 3 pH longer than the
Q match, at 21 to 22.5 Ω, slow_cold rose to 4.64 to 4.66° (quadrature
+4.4 to +4.8°).

Power-on testbench stopped at slow_hot
--------------------------------------

With the bleed and the tail followers merged, ``power_on`` (core as a
schematic) stopped at slow_hot at the end of the 1 ns supply ramp, with a
timestep too small in the bias cell's follower QF, and gave no figure. The
transient's step is now held to 5 ps. The run then ends at every corner, and
the other four corners read within 0.02 ns of their 10 ps figures (``make
bias``).

Drawn core's row judged on the undrawn leaves
---------------------------------------------

``signoff/interpolator.toml`` listed the balun, hybrid, predistortion, DAC,
bias and bleed with ``layout = ""``, so signoff failed the drawn core's
``phase_error`` row as "on the schematic", and ``signoff/pending`` carried it
as a fault of the tool. A configuration of kind analog judges a row on the
layout of every cell that it lists, so the fault was the configuration's. It
now lists the interpolator alone, and the undrawn leaves come in as the
bench's fixture from ``build/netlist/fixture_leaves.spice`` with the inductor
model; ``signoff run signoff/interpolator.toml`` ends SIGNOFF PASS and the row
is gone from ``signoff/pending``.

Seeds cut off at a long port list
---------------------------------

Once the interpolator had the bleed and tail-base ports, xschem wrote its port
list over two lines, the second a commented continuation (``*+ bl_qn vcc
gnd``). ``scripts/seed.py`` restored only the ``**.subckt`` line, so the seed
deck of the schematic core stopped with "too many parameters for subcircuit
type interpolator". It now restores the continuation lines after the
``.subckt`` line too, with a test of its own; ``scripts/fixture.py`` reads the
leaves the same way.
