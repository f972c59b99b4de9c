# Design notes

Each failure met while designing, with its cause and its fix. Figures are from scratch decks
run at the named corner on the schematic.

## gm_in

**Sinks without headroom (first cut).** The sinks sat 3 mV over Vdsat at ss_hot, the input
capacitance was 62 fF a side and the output conductance 58 uS. Sink, pair and cascode are
stacked under a tank that sits at vdd, and the cascode gate can go no higher than vdd. Fix:
ncg tied to vdd, sinks widened to 320 um, the pair cut to 40 um, the cascode at L = 0.2 um,
and vcmi taken from a replica of the pair standing on rppd.

**Narrow cascode.** A 60 um cascode, tried to save tank capacitance, raised its Vgs by 40 mV
and left the pair 8 mV over Vdsat at 1.14 V (output conductance 75 uS). The vcmi replica also
ran at another current density than the pair, so the sink's Vds rose 80 mV and gm_in drew
3.74 mA. Fix: cascode back to 80 um, replica current matched to the pair's density, replica
resistor retuned.

**Sink mirror ratio.** The sinks run at 0.2 V Vds against 0.41 V on their reference diode and
carry about 12% less than their ratio. Fix: the reference current is sized for it.

## bias

**vcmi ripple.** vcmi followed vdd at -21 dB at 100 MHz, through the mirror PMOS drain
junction. Fix: 2 pF of cap_cmim decoupling to vss (now -27 dB).

## Sizing procedure

**Pair's VGS 60 mV low.** The first tables were made at VSB = 0, but the pair's sources sit
near 0.65 V with the bulk on vss. Fix: the tables have a VSB axis, and the pair is read at
VSB = vdd - VGS.

**Capacitance per um 13% high.** The table device was 4 um with two fingers, and the kit adds
a fixed gate and drain capacitance to every device. Fix: a 20 um, ten-finger table device.

**DAC unit at 4.7 uA, not 5 uA.** The unit mirror's drain sits near 0.28 V against the
reference diode's 0.42 V. Fix: the script takes the unit current from the tables at the
mirror's drain voltage.

**Bank loss 6 uS low.** The loss model missed the 55 mOhm series resistance inside each
cap_cmim. Fix: it is included.

**Bank bit solve failing for small switches.** The capacitance step rises and then falls as
the MIM grows over a small switch. Fix: the MIM is capped at four steps, and switch widths
that cannot reach their step are skipped.

**Corner circuits read from the wrong library.** ngspice's `circbyline` lowercases a `.lib`
file name. Fix: the table deck writes each corner's circuit with `echo` and sources it.

## Benches

**Operating point lost under mismatch.** At ss_cold, 18 of 20 ripple samples failed with
"timestep too small" at one Q code, and every later analysis in the run failed from the NaN
it left. The code drivers decoded exact whole-number voltages with floor(), so a solver's
rounding of 8 to 7.9999999 flipped bits between Newton iterations. Fix: the bits are decoded
half a count above the code. All 20 samples now converge at every corner.

**Supply alter read a node.** A bench that runs `op` and then `alter vsup dc = vdd` took the
node voltage v(vdd) of the last plot instead of the parameter, so both points ran at 1.2 V.
Fix: such benches name the parameter as const.vdd.

**.noise after a save list.** ngspice saved no noise data. Fix: the noise bench saves
everything.

**Six digits through `$&`.** Tone frequencies passed as text were up to 5 kHz off, which leaked
about -72 dBc into the IM3 bins. Fix: tones come from a B-source that reads DC sources set by
`alter` at full precision.

**Trim state lost between analyses.** A vector made after an analysis belongs to its plot and
went when the plot did. Fix: all trim state is declared in the const plot first.

**Repeated last time point.** A transient can end on a time point repeated to ten digits,
which the post script refused. Fix: the later row is kept; only time running backwards fails.

**Function bench started two of its three tones from a false operating point.** Its tones ran
as three transients in one ngspice session; the second and third computed their operating
points from the end of the one before and converged on states no DC circuit has (at tt the tank
at -0.19 V and the outputs at 0 V, at ss_hot the tank at 9.5 V), and 40 ns of settling did not
undo them. The records' tone runs met the same thing. Fix: each tone starts from a reset circuit
with its codes set again, and stops with an error unless its first point lies on the operating
point taken once before the tones. `signoff sim signoff/qbpf.toml function --corner tt,ss_hot`:
reject_db 13.84 dB at tt and 13.72 dB at ss_hot, where the false starts had read 13.27 and
12.98 dB.

**Step decay read the output's settling, not the ring.** The late window printed 80.2 dB at
ss_hot, 1.14 V, where the trimmed Q of 29.75 gives 89.6 dB over 40 ns. A tighter solver
(reltol 1e-5, vntol 10 nV) read the same 80.19 dB, so the floor was not the solver's. The
differential output still settles by about 40 uV after the step, and a single-bin DFT over
8 cycles leaks that slow drift into the f0 bin, which 40 ns after the edge is larger than the
ring itself. Fix: each window's ring amplitude comes from a least-squares fit of the tone and a
quadratic drift together (tones.ring_amplitude). `signoff sim signoff/qbpf.toml step --corner
ss_hot --at vdd=1.14`: decay_db 89.52 dB, with q_decay 29.72 from the 10 ns window.

## Trim and temperature

**Published trim unsafe on silicon (design review DR15).** The datasheet gave the benches'
search as the trim: the bank search at qc 32, where ff_cold reads Q 270, and the Q search from
its MSB at qc 64, which oscillates at tt, ss_cold and ff_cold. It also told integrators nothing
about temperature, and codes trimmed hot oscillate when the part cools (ss, qc 46 trimmed at
85 C, oscillates at -35 C and below). Cause: in AC an oscillating tank still reads a peak, and
the search judges it by its phase, which silicon cannot show. Fix: the datasheet's procedure
starts from the reset code qc = 0 (Q 13.1 to 21.9), finds fc there and raises Q from below, an
oscillating trial counting as too high; the onset codes and the re-trim rule (5 C) come from
`make record-temperature`, and benches/trim.ctl stays as the small-signal reference.

**Bank code found at the reset code one step off.** Run in AC from the reset code, the search
for Q = 80 at ff_cold found fc 24 at qc 0, the Q code 24 there, and then fc 23 at qc 24, where
that Q code reads Q 89.03. Cause: the pair's capacitance moves f0 with the Q code, so the bank
code nearest 2.442 GHz at qc 0 is not the final one, and Q at a fixed code moves by about 12%
a bank step at Q 80 there. Fix: the procedure runs the bank and Q searches a second time from
the Q code found (qc 23, Q 80.74).

**Held row echoed the onset search's last trial.** The first temperature deck printed the held
codes' row after the onset search, whose trials had overwritten the trial's results, so at tt
the codes trimmed at 27 C read Q -2235 at 27 C. Fix: the held trial's results are copied before
the search, and the record fails unless the held Q at a trim's own temperature equals the
trim's.

**Rows broken by ngspice's notes.** The deck's echoed rows went to its log, where ngspice's
"Starting dynamic gmin stepping" notes, written to stderr, landed in the middle of some rows,
and the record refused the run. Fix: the rows are echoed into a file of their own.

## Linearity

**Which block sets IM3.** The pair's third-order current lands in the band and sees the enhanced
tank, whose net conductance is Gp (1 - Gm0 Rp) = Gp Q0/Q, not Gp. The tank swing at the intercept
is then a few Vov_eff of the pair (0.36 V differential at gm/ID 17), while gm_in, degenerated and
at a larger Vov, sees only the pins' swing. Two scratch runs on copies of the schematic, each
moving one block, confirm it (`signoff sim signoff/qbpf.toml iip3 --corner tt`, first cut at
-27.7 dBm): the pair alone cut from 18.5 to 12 um, so that the trim runs it at a lower gm/ID, gave
-25.4 dBm; gm_in alone cut to 0.6 of its width and sinks (4.92 to 3.21 mS from the pins) gave
-23.5 dBm, dB for dB with its transconductance. Were gm_in the source, the second run would not
have moved.

**Lever 1 closed by the Q step.** A narrower pair needs more tail current for the same Gm0 Rp at
the top code, so the DAC's step must grow with it. At two units a step the narrowest pair that
keeps the range and the DAC headroom runs at gm/ID 11 to 13.5 and would gain 2 to 4 dB, but the
Q step at Q = 30 reaches 2.1 to 2.5 at the worst corner and Iref against the budget of 2, since
the cold corners trim to codes 6 to 9. The procedure refuses those points and keeps one unit a
step (sizing record, Linearity). The first recorded attempt on the iip3 stretch row therefore
rests on gm_in: -22.4 dBm at tt against -20 dBm (`make signoff`, with the core drawn and
extracted; predicted -24.8 dBm, since the prediction leaves out gm_in's own third order and
reads about 1 dB low on the first cut too).

## Drawn core

**Pair straps coupling tp to tn.** The first drawing of neg_gm ran the tp and tn drain tracks,
and the two gate tracks, side by side at the least space: 4.9 fF from tp to tn, which counts
twice a side, so 15.7 fF of wiring a side. Fix: the tail track runs between the two drain
tracks and the gate tracks sit 0.5 um apart, 2.5 fF from tp to tn and 10.9 fF of wiring a side.

**MIM top plates left floating.** The cmim PCell draws its TopMetal1 plate inside the MIM edge
by up to 0.4 um, and the bank's bridges began 0.1 um inside the edge, so LVS found no plate on
tp and tn and DRC found TopMetal1 notches. Fix: the bridges start 0.5 um inside the plate as
the PCell draws it.

**Bank switch nodes heavier than the procedure's switch.** The first bank drawing added 111 fF
a side at code 0 (solid via stacks along each switch, close TopMetal1 straps, long jogs to far
resistor ends), and ss_hot could not reach 2.442 GHz. After the wiring was thinned (one Metal1
spine, sparse vias, straps 3.5 um apart, the bias resistors folded) the switch nodes still
carried about 0.45 fF per um of switch width, most of it the PCell's own source-drain strip
coupling, and C_par came to 500 fF. Fix: the procedure carries that figure in the switch's off
capacitance and the drawn rails in C_par, so the fixed MIMs re-centre the codes, and the switch
unit is sized for 5.5% of the tank's loss at the f0 code (every code still under 10%): C_par
426 fF a side.

**Bank loss four times the schematic's on the rc extraction (design review DR13).** With one
TopVia1 from each MIM's bottom plate to its rail and a Via1-Via4 pillar of single cuts every 2 um
from each switch node to its strap, every switch path carried about 0.9 Ron of wiring and each MIM
2.7 to 4.2 ohm to its port; the capacitance extraction the filter's benches use cannot see it. The
bank's loss a side at the f0 code read 439.3 uS at tt, 409.7 at ss_hot and 461.9 at ff_cold
(`signoff run signoff/cap_bank.toml`, extracted rc, its loss row added for this) against the
architecture's 10% of the tank's loss, about 187 uS. Fix: via bars of four Via1-Via4 columns and
two TopVia1 columns along every spine, each bottom plate out on a plate-tall tab over a TopVia1
array and a TopMetal1 tab, the fixed MIMs three times as tall as wide so that each crossed tab
runs along half a long side over a TopVia1 array, full-height bridges to the rails, wider rails
and the ports where the fixed pair's current enters them (docs/layout.md, cap_bank). The sizing
procedure counts each path in series (the sizing record, Drawn paths) and re-sizes the switches.
The same row now reads 137.7, 119.4 and 175.5 uS, with 3.9% to 9.8% of each bit's Ron in drawn
wiring. Two things the first bars taught: a resistance in the tp or tn line itself costs about 250
uS a side an ohm, since the fixed pair's whole current runs in it (with the port label at the
rail's top end, 49 mOhm of rail and bridge between it and the fixed pair cost 14 uS at code 0),
and the bars, tabs and crossings add capacitance: the first version put 49 fF a side of drawn
capacitance on tp and tn against 27 fF before, past the 40 fF over the replaced loads that the
architecture allows. Crossed tabs set back from the other plate, a bridge narrowed where it
crosses its own plate's rim, and rails of 5 um brought it to 37.4 fF (38.8 fF over the replaced
loads). The procedure now also carries tp's coupling to each bit's inner node (1.0 to 5.2 fF,
beside the MIM) and a switch node's drawn capacitance of 0.51 fF a um of width, which the bars
raised from 0.45; with these the procedure's bank capacitance agrees with the extraction within 1
fF at codes 0 and 31 (`signoff sim build/cap_bank_c.toml cap_bank_step --corner tt`, a scratch
copy of the configuration on the capacitance extraction).

**Bank loss share past 10% at ff_cold and at code 31 (open).** With the drawn paths counted, the
switches that would keep every code at tt and every corner's f0 code within 10% of the tank's loss
(a unit of 8.2 um or more) put C_par at 463 fF against its 450 fF budget. The procedure keeps
C_par at 445 fF (unit 7.2 um, 6.8% at the tt f0 code) and its record shows two checks missed:
10.6% at ff_cold's f0 code and 11.0% at code 31 at tt. The architecture's budget (10% at tt, at
the Q = 30 codes) and the loss row hold: 175.5 uS at ff_cold against 187.3 uS. Not fixed: the
levers left are the bias resistors (about 24 uS of the 127 uS at tt's f0 code), which a longer
rppd would halve at the cost of their end capacitance and a wider resistor array, and the
switches' Ron against their capacitance, which is the PCell's.

**Bank step 15.9 MHz at ss_hot.** ss_hot trims to a low code, where a step is largest, and the
code 7 to 8 carry of the drawn bank stood 13% over its neighbours. Fix: the LSB carries 2%
over the +/-7% span instead of 12% (spare codes 6 and 7 against 4): 12.6 MHz at ss_hot.

**DAC steps past half an LSB under mismatch.** With 1 um x 1 um mirror units the MSB carry
spread about 0.37 LSB (sigma) and 3 of 10 fixed-seed samples reached 0.5 to 0.92 LSB. Fix:
3 um x 3 um units at the same W/L, so the same nb and 5 uA, with the bias block's diode and
mirror units alike: worst sample 0.24 LSB. The longer mirror also moves the tail current only
0.24% over the supply, and the reference diode's spread fell, so Iref now stays within +/-15%.
The reference resistor was retuned for 20 uA at tt.

**DAC bench left on the old reference.** The block bench still fed its reference diode as four
1 um x 1 um units with ncas 0.3 V over nb after the DAC and the bias block moved to 3 um units
and a 0.35 V tap, so it measured the DAC off its real bias (worst step 0.20 LSB). Fix: the
bench's diode and tap follow the bias block: worst step 0.24 LSB.

**Minimum-area and implant rules.** Lone 0.29 um via pads (0.084 um2) failed M1.d and Mn.d,
and a ptap row's pSD stood 0.24 um from the ring's (pSD.b). Fix: pads of 0.29 x 0.5 um and
stubs of 0.75 um in the DAC and 0.33 um gate pads in the pair; the first ptap row joins the ring.
The kit helper's via stacks still drew such pads for the next drawing to trip on; a last pass
of each drawing (layout/kit.py, min_area) now widens any metal shape under its least area, and
on the present drawings it adds nothing (the GDS files are byte-identical with and without it).

**DAC bench reading a broken circuit.** ngspice's fallback of a short transient for a failed
operating point converged on a floating node, and the bench printed a figure. Fix: the
fallback is off in that bench and every code's current starts at -1, so any failed point stops
the printout.

**Extracted filter transients eight times slower than the schematic's.** A 20 ns transient of
the filter at tt took about 28 s with the core extracted against 4.4 s on the schematic, and the
DAC's extraction held 415 of the core's devices (131 units as three single-finger devices each,
and 22 dummies); with the DAC alone on its schematic the same run took 12 s. A redraw with each
bit's units merged into a few multi-finger pieces about the centre was tried and not kept: Magic
extracts every finger as its own device, so the count fell only by the dummies, to 407, the run
still took 28 to 31 s, and the dnl row's worst mismatch sample rose from 0.24 to 0.33 LSB
(`signoff run signoff/tail_dac.toml`, extracted, 10 samples). Not fixed: the cost follows the
finger count, which the sizing procedure sets at one finger a unit; fewer, wider fingers need the
procedure to write them in ip/tail_dac.sp and the drawing to follow each device's own W/ng.

A latch-up worry, once listed as open, did not hold: the kit's rule LU.b (any N+ Activ in
PWell within 20 um of a pSD tie) does run in the DRC that signoff makes. Each drawn block's
front-end log reads "Executing rule LU.b", and its report holds the rule's category with no
item (`make signoff`, build/signoff/NAME/drc/front.log and front.lyrdb).

## Extracted capacitance on the tank

The drawn blocks replace 16 fF a side of marked wire loads (the bank rail, 10 fF, the pair's
straps, 5 fF, and their crossing, 0.5 fF counted twice) and the DAC's 4 fF on tail. From the
extraction at tt (`make signoff`, pex netlists in build/signoff/NAME/netlists):

| block | on tp and tn, a side | replaced | over |
|---|---|---|---|
| neg_gm | 17.9 fF: 60.8 against 42.9 fF per side at f0 from the block bench, straps (2.8 fF to vss, 4.7 fF to tail, 3.5 fF tp to tn counted twice) and the drawn drain junctions | 6 fF | +11.9 fF |
| cap_bank | 37.4 fF: rails, tabs and fixed bridges, 24.4 fF to vss and 6.5 fF tp to tn counted twice | 10 fF | +27.4 fF |
| tail_dac | none | | |
| all | 55.3 fF | 16 fF | +39.3 fF, within the 40 fF budget |

The tail node carries 290 fF of extracted wiring, 137 fF of it to vss, off the tank. Behind the
bank's MIMs each switch node carries about 0.51 fF per um of switch width over the schematic;
the procedure counts it in the switches, and C_par comes to 445 fF a side (budget 450). The
cap_bank row is from its capacitance extraction after the via bars (a scratch copy of
signoff/cap_bank.toml without its [[cell]] entry, `signoff run build/cap_bank_c.toml --only
drc,lvs,pex`, not committed); neg_gm's is from before its pair widened from 16.56 to 17.04 um
with the re-sized bank, and was not measured again.

## Model

Figures from `signoff sim signoff/qbpf.toml model` (the drawn core extracted, bias, gm_in and
buffer schematic) unless a line says otherwise.

**model_q on the tank relation (design review DR14).** The model bench first read Q off the peak
of the summed admittances of the blocks, which agrees with the transistors by superposition and
held the closed form of the sizing to nothing. model_q now gates on the relation of
model/relation.py, every equation from model/tank.py: Rp from the inductor's pi-model (eq. 1,
Rs at the corner's temperature) and the real parts of the bank's, gm_in's and the buffer's
admittances at f0; Lp and Cp from eq. 1; C_PC the bank's capacitance at its code and C_par the
rest; Gm0 = -Re(Y_pair) a side; f0 from Lp (C_PC + C_par) with every term read again at that f0
until it settles; Q = Q0/(1 - Gm0 Rp). q_tran is the trim's own figure (q_trim of the filter
deck), which shares no number with the relation. The grid's peak stays for the records and is
printed as q_grid. gm and gds of the pair's transistor on tp come from its operating point,
summed over its extracted fingers (gm_gds_ms beside gm0_ms checks eq. 4). The bench also runs at
1.14 and 1.26 V with the codes held, each in its own folder under a copy of the corner's header
with `.param vdd` moved (signoff's header sets vdd and vnom as parameters, and every deck takes
{vdd} and the trim {vnom}), so the locked row at 1.2 V is untouched.

The model bench of the clean-clone CI run on the re-sized bank (`signoff run signoff/qbpf.toml`,
the same deck as `signoff sim signoff/qbpf.toml model`), 1.2 V, per side:

| term | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| codes fc / qc | 14 / 23 | 7 / 8 | 6 / 45 | 24 / 7 |
| Rpl, Rpc | 672, 3934 ohm | 899, 3943 ohm | 553, 3925 ohm | 900, 3938 ohm |
| bank, gm_in output, buffer input | 9100, 27019, -36255 ohm | 11998, 40733, -35776 ohm | 10279, 26685, -33358 ohm | 7114, 28797, -38156 ohm |
| Rp | 537.3 ohm | 691.3 ohm | 461.3 ohm | 660.3 ohm |
| Lp, Cp | 2.508 nH, 76.4 fF | 2.505 nH, 76.4 fF | 2.512 nH, 76.4 fF | 2.505 nH, 76.4 fF |
| C_PC | 1484.0 fF | 1492.5 fF | 1478.0 fF | 1486.8 fF |
| C_par (pair, gm_in, buffer, wires, Cp) | 213.0 fF | 210.7 fF | 212.0 fF | 214.3 fF |
| tail | 133.1 uA | 48.7 uA | 210.9 uA | 62.6 uA |
| Gm0, and gm - gds (gm, gds) | 0.992, 0.993 (1.080, 0.087) mS | 0.577, 0.578 (0.612, 0.034) mS | 1.300, 1.301 (1.414, 0.113) mS | 0.632, 0.633 (0.683, 0.050) mS |
| Q0, Gm0 Rp | 13.98, 0.533 | 18.03, 0.399 | 11.97, 0.600 | 17.21, 0.417 |
| q_model, q_tran, q_err_pct | 29.92, 29.88, +0.15% | 29.98, 29.94, +0.15% | 29.89, 29.85, +0.13% | 29.53, 29.48, +0.17% |
| q_grid | 29.86 | 29.92 | 29.82 | 29.47 |
| f0 relation, transistors | 2439.5, 2441.4 MHz | 2436.8, 2438.2 MHz | 2442.6, 2445.0 MHz | 2438.3, 2439.7 MHz |
| gain relation, transistors | 16.03, 16.04 dB | 15.37, 15.37 dB | 14.53, 14.55 dB | 17.34, 17.33 dB |
| noise relation, transistors | 2.599, 2.605 nV/rtHz | 2.278, 2.284 nV/rtHz | 3.327, 3.335 nV/rtHz | 1.983, 1.987 nV/rtHz |

The relation holds model_q at +0.13 to +0.17%, so no term is missing. What it leaves out is the
tilt of the tank's conductance: the inductor's Rpl grows as f^2, so |Z| peaks above the zero of
the susceptance. Before the bank's re-size, at tt the summed admittances' susceptance crossed zero at
2437.61 MHz, the relation's f0 to 0.1 kHz, while |Z| peaked at 2439.44 MHz; the same tilt puts
q_model 0.20 to 0.22% over q_grid at every corner.

With the codes held, the relation follows the trim's Q over the supply within 0.02 points of a
percent (tt -1.16% against -1.17% at 1.14 V, +0.87% against +0.88% at 1.26 V; ff_cold -1.36%
against -1.38%), with q_err_pct +0.12 to +0.19% at both ends. The term that moves Q is Rp: alone,
the bank's loss moves Q by -0.48 to -0.75% at 1.14 V (its switches' Ron with their gate level) and
gm_in's output conductance by -0.28 to -0.46%, against -0.12 to +0.41% from Gm0 and under 0.01%
from f0.

**Pair fault under the relation.** With tests/faults/pair_gates_on_drains.patch applied to a
scratch clone and the core redrawn (`make layout`, then the same command at tt and at ss_hot), Gm0
turns to -3.420 mS at tt (gm 3.217, gds 0.203 mS, so -(gm + gds), the pair a diode load) against
+0.992 mS, and -2.955 mS at ss_hot against +1.300 mS. The trim runs to qc 127; the relation's Q
is 4.91 against the transistors' 4.93 at tt and 5.06 against 5.08 at ss_hot, where the unfaulted
filter reads 29.92 and 29.89. The fault moves the relation's Gm0 and Q as it moves the
transistors', so q_enh, not model_q, catches it (docs/review.md, DR14).

**The sizing's prediction against the transistors.** At its own Q = 30 codes the procedure
predicted Q 30.2 at ss_hot (qc 40) where the filter read 26.6, and on the re-sized bank it predicts
29.8 where the filter reads 27.0, and 30.2 at ff_cold (qc 10) where it reads 33.8
(`make record-procedure_q`, the sizing record's section on it). The term that departs is the tail current: the procedure takes
the DAC unit at the nominal reference current, and the bias block's reference current moves with
the corner. `signoff sim signoff/qbpf.toml bias --corner tt,ss_hot,ss_cold,ff_cold -j 2` reads
iref_ua 20.31 at tt, 17.85 at ss_hot, 17.40 at ss_cold and 23.31 at ff_cold, and unit_ua 4.91,
4.29, 4.05 and 5.67 against the procedure's 4.84, 4.79, 4.71 and 4.88. Read at the tail that the
DAC block draws, the tables' Gm0 and Q0 lie within 1% of the blocks'. The design does not change
(the trim chooses the Q code on the transistors, and the DAC's range is held for Iref 20% low and
high); the record tables the terms so that the distance stays visible.

Earlier failures of the model:

- The grid's Q agrees with the transistors' to within 0.1% at every corner (tt 30.31 against
  30.33). Each block is simulated alone at the trimmed codes, and the blocks share nothing at f0
  but the tank, so the sum of their admittances is the tank; what the model leaves out (the
  inductor's and the supply's few mV of DC drop on tp and tn) moves Q by less than that.
- Failure: the first filter deck saved only the output and input nodes before its .noise run,
  and ngspice refused the analysis ("no data saved"). Fix: the deck saves everything.
- Failure: with the grid from 2.2 to 2.7 GHz, the pair fault's Q of 4.9 at tt put the
  half-power points off the grid and the bench stopped. Fix: 2.0 to 2.9 GHz at 1 MHz, which
  measures Q down to about 2.7 at f0 and keeps 80 points across a Q = 30 passband.
- Failure: the model's IIP3 first read 2.3 dB below the iip3 bench at tt (-24.7 dBm against
  -22.4 dBm). Its pair's cubic term came from one DC sweep with the tail on the DAC, a current
  source at DC. A sweep with the tail held at its DC voltage reads a cubic of the other sign
  (-19.0 dBm), and the transistors lie between. Two scratch runs of the iip3 bench ruled out
  the obvious suspects alone: a 2 pF MIM from tail to vss read -22.2 dBm, and tp and tn's
  common mode held at vdd by an ideal 1 S read -22.41 dBm. Cause: the pair's second-order
  current moves the tail, and that movement folds into the third order; of the second-order
  products that make IM3, the one at the tones' difference (20 MHz, where the tail is a
  current source) carries 2/3, the one at their sum (2 f0, where the tail's 290 fF of wiring
  and the DAC hold it to 16 - 75j ohm against about 400 ohm from the pair) 1/3. The MIM only
  moves the smaller third, hence its 0.2 dB. Fix: the pair deck sweeps both and reads the tail's
  admittance, and the model weighs the two cubic terms by 2/3 h(f1 - f2) + 1/3 h(2 f1), h the
  tail's movement against DC (model/qbpf.py). The model now reads -22.44 dBm at tt against the
  bench's -22.39 dBm; worked by hand from the same relation, the MIM would gain 0.3 dB, where
  the bench found 0.2 dB.
- Not fixed: the model's noise tilts against the transistors' across the band, +1.3 to +1.7%
  at 2.2 GHz and -2.0 to -2.3% at 2.7 GHz at every corner, against -0.2% at f0 (`make records`,
  docs/records/noise.md). Not traced: the model leaves out any noise of the buffer's input
  conductance and takes each block's noise with the tank held, not loaded.
- Failure: once the pair deck ran two AC analyses before its .noise, `setplot noise1` named no
  plot, since ngspice numbers plots across analyses. Fix: each deck takes the plot before the
  integrated noise (`setplot previous`).

## Start-up tuning loop: sequencer (rtl/qtune.sv)

- Failure: the first oscillation check compared the tank without tone at the trial code with the
  centre at the same code. In the testbench a trial past the onset reached its 0.3 V limit cycle
  with or without the tone, the two readings were equal and the comparator's noise decided, so
  Q codes up to 112 were kept at tt. Fix: the centre at lat is taken at the reset code qc 0,
  which is stable at every corner; a limit cycle reads far above it, a stable tank far below.
- Failure: after the first Q trial the sequencer stayed in its Q-decision step, so each later
  oscillation check was read as a Q decision and the search kept every bit (qc 31 at tt). Fix:
  every trial enters the oscillation step explicitly (task q_trial).
- Failure: smp fell on the same clock edge as the units and tone switched to the second setting,
  so the stored reading raced the tank's change. Fix: one clock of hold (E_HOLD) between smp
  falling and the second setting.
- Failure: the Q 80 mode landed at Q 62.5 at tt (qc 43 for 47). The upper Q bits are decided with
  the tones centred on the peak found at qc 0, and the pair's capacitance moves the peak by about
  3 MHz up to the Q = 80 code; at D = 14.8 MHz that biases each decision towards clearing, and the
  last two bits alone cannot leave their block of four codes. Fix: after the last two bits, when
  they end at the block's edge, the sequencer follows the balance code by code (at most 4).
- Failure: with one seed set the Q 80 mode at ss_hot raised err. At qc 0 (Q 13) the edges at
  +/-14.8 MHz and the Q 80 unit current (8.6 mV on the tank) leave a detector difference of about
  90 uV between the bank's edges, within the decision noise, so the bank search kept a code
  below f_t and the other code's peak search ran out of the offset word's range. Fix: a peak
  search that leaves the offset word's range loses to the other code instead of raising err;
  the peak search at the final Q code, where the balance is sharp, then moves to the neighbour.
  Over 20 seed sets every case passes.
- Failure (testbench): the synthesizer model waited 1 ns inside an `always @(tone or offset)`
  block and missed the offset word changing in the same time step as the tone, so it settled on
  the wrong frequency and the monitor flagged measurements on a moving tone. Fix: the
  synthesizer's goal is evaluated in the 1 ns analog loop.
- Failure (testbench): Icarus 13's `$isunknown` on a concatenation returned 1 for known outputs
  inside a function after a mid-run reset. Fix: the unknown test is a reduction XOR compared with
  1'bx (`^outputs === 1'bx`).

## Start-up tuning loop blocks (first cut, not yet on the tank)

ip/cal_gm.sp, ip/det.sp and ip/cmp.sp are first cuts. They were simulated with their pins wired
through qbpf and the fixture on a side copy (scratch decks at tt, schematic, not in the
repository); no configuration reads them yet, so no figure in this repository comes from them.
What those runs found:

**cal_gm's reference sank into a sinking diode.** The first local reference took eight nb mirror
cells straight into the NMOS unit diode, so ng sat at 0 V. Fix: the reference cells feed a 1:1
PMOS mirror, which sources into the unit diode.

**Units starved of headroom.** At W/L = 0.25 and 1 uA the unit mirrors sat near weak inversion,
and the cascodes on ncas left them 0.35 V. Fix: units at 1.5 um x 24 um in strong inversion,
without cascodes, on the steering pair's common source.

**ng kicked by the edge units.** With a series switch at each mirror's drain, an off unit's drain
fell to vss, and turning the five edge units on returned their channel charge into ng: the 17/12
ratio read +4 to +9%. Fix: each unit's current is steered onto the pair's common source or into
vdd, so every mirror conducts while the block is on; the units then agreed within 0.3%.

**The tone's feedthrough adds a fixed current.** Through the steering switches' gate overlap the
tone put about 3 uA of fundamental into the tank against the centre's 7 uA (ratio -3.2%).
Half-width switches and crossed dummies cut it to about 1.1 uA (ratio -0.6% against the 0.5%
budget). Not fixed (signoff/pending).

**The blocks on the tank doubled the filter benches' time.** With the three blocks in qbpf (off),
the ac bench at tt took 187 s of CPU against 81 s without them: more transistors and more gmin
stepping at each trial's operating point. The sign-off already takes 30 minutes, so the blocks
stay off the tank until their off state converges directly (or the benches hold it by an
initial condition) and the time is back within the aim.

**The Q decision cannot resolve 1% of Q.** In the same side runs (tt, no mismatch) the tank
swung about 16 mV at the centre at Q 30, held under a quarter of the Q 80 codes' 83 mV
compression amplitude. At that level det works in its square-law range: 1% of Q at the edge
moves det by 3.6 uV, against det's own 82 uV rms (.noise), the comparator's kT/C of about 64 uV
and its 123 uV residual offset. A majority of 3 or 5 decisions cannot close a factor of about 40.
Not fixed: det needs gain before the rectifier, or the comparison must be made at a larger
amplitude (signoff/pending, loop_decision_noise).
