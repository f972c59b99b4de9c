# qbpf datasheet

qbpf is a 2.442 GHz Q-enhanced LC bandpass filter for the receive path of a 2.4 GHz ISM radio
on IHP SG13G2, placed between the LNA and the mixer on the 1.2 V domain. A degenerated,
cascoded input pair drives a centre-tapped 5 nH tank, a cross-coupled NMOS pair lifts the
tank's own Q to an enhanced Q of 30, and source followers drive the mixer's gates.
Two static codes trim it at the nominal supply: a 5-bit bank code (fc) sets f0 with switched
MIM capacitors, and a 7-bit Q code (qc) sets the pair's tail current. The pair, the tail DAC
and the capacitor bank are drawn and pass the kit's DRC and LVS. The input pair, the buffer
and the bias are schematics with estimated wire loads, and the inductor is a pi-model, so the
hard IP today is the drawn core plus those netlists.

## Block diagram

```
                           vdd
                            | centre tap
                 +---- ind5n_ct (5 nH pi-model, Q0 = 15; outside the drawn core) ----+
                 |                                                                     |
 inp --+         tp ------------+----------------+----------------+-------------------- tn
       | gm_in   |              |                |                |                     |
 inn --+ (degen. pair, cascoded)+   cap_bank     |   neg_gm       |   buffer ---> outp, outn
        ^ vcmi, ngm, ncg            ^ fc[4:0]         | tail          ^ nbuf      (mixer gates)
        |                                          tail_dac <-- qc[6:0]
 vref --> bias (rppd) --> ngm, ncg, nb, ncas, nbuf, vcmi  ^ nb, ncas
```

## Pins

Subcircuit `qbpf` in ip/qbpf.sp, in SPICE order:
`vdd vss inp inn outp outn vref fc0 fc1 fc2 fc3 fc4 qc0 qc1 qc2 qc3 qc4 qc5 qc6`.

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | 1.2 V | Supply. The inductor's centre tap is on vdd, so the tank and the follower gates sit at vdd. |
| vss | supply | ground | Ground and substrate. |
| inp, inn | input | RF, differential | Signal from the LNA. Each pin is coupled on chip through 1.5 pF of cap_cmim, so the LNA's DC level is blocked; the input pair's gates are biased inside from vcmi. |
| outp, outn | output | RF, differential | Source-follower outputs, DC-coupled to the mixer's gates. The DC level is 0.44 to 0.49 V at 1.2 V over the four corners (see the note below the table). |
| vref | input | analog, 1.0 V | Reference voltage. The bias block draws Iref, about 20 uA at tt, from it through rppd, and every current in the filter follows Iref. It must come from a reference, never from vdd. |
| fc0 to fc4 | input | static logic, vdd domain | Bank code, binary, fc0 the LSB. A 1 switches that bit's MIM pair onto the tank and lowers f0. Each bit drives its switch gate through 20 kOhm of rppd. |
| qc0 to qc6 | input | static logic, vdd domain | Q code, binary, qc0 the LSB. A 1 switches that bit's mirror units into the pair's tail, about 5 uA a code step on top of a fixed 20 uA base, and raises Q. |

The output DC level is not a bench figure. It comes from an operating point of the model
bench's buffer deck (benches/blocks/buffer.sp, the tank held at vdd, the mixer load as in the
benches), run once at each corner at 1.2 V from the folders that `signoff sim
signoff/qbpf.toml model` leaves: 0.437 V at ss_cold, 0.473 V at ss_hot, 0.484 V at tt and
0.490 V at ff_cold.

## Operating conditions

| quantity | condition |
|---|---|
| supply vdd | 1.14 to 1.26 V, nominal 1.2 V; the benches feed it through 0.5 Ohm |
| temperature | -40 to 85 C |
| vref | 1.0 V from a reference |
| source | 100 Ohm differential; gain and noise are quoted against it, noise without the source's own |
| load, each output | the gates of two sg13_lv_nmos, W = 10 um in 5 fingers, L = 0.13 um, sources and drains at 0 V; ip/qbpf.sp already holds 10 fF of estimated wiring to them |
| code inputs | static, at vss or vdd; the benches drive them through 1 kOhm with 100 ps edges |

The filter is signed off at four corners, each at 1.2 V and at 1.14 and 1.26 V for the rows
that name supply points (q_supply, step_decay, f0_supply, gain and noise):

| corner | transistors | temperature | rppd, cap_cmim, HBT |
|---|---|---|---|
| tt | tt | 27 C | typical |
| ss_cold | ss | -40 C | wcs |
| ss_hot | ss | 85 C | wcs |
| ff_cold | ff | -40 C | bcs |

The ripple row adds 20 fixed-seed mismatch samples at each corner. Four crossings that these
corners leave out (ff at 85 C with bcs passives, ss at -40 C and at 85 C with bcs passives, ff at
-40 C with wcs passives) were run once outside CI at 1.14, 1.2 and 1.26 V with the ac bench and
the bias and tail records only (docs/records/crossings.md, `make crossings`). There f0 error,
Q, Q and f0 drift over the supply and gain held their limits, and Iref lay within -4.0 to
+15.9% of tt. Noise, step, ripple, power, function, q80, iip3 and the model were not run at the
crossings.

## Trimming

Both codes are chosen at the nominal supply of 1.2 V, at the temperature of use. The IP has no
detector and no tuning loop, so the radio that integrates it must measure f0 and Q of its
response and write the codes. On silicon that measurement needs a stable tank: a tank that
oscillates shows no small-signal phase or bandwidth to read, and its limit cycle spoils the
next measurement until the tail's bias has recovered (step 3). The Q codes from the onset code
(table below) up read an unstable tank in the codes record, and the top code does so at every
corner, so the Q code has no safe top end. The search therefore starts from the reset code and
approaches the target Q from below.

1. Reset. qc = 0 is the reset code, where only the pair's fixed 20 uA base tail runs. It reads Q
   13.13 to 21.80 at the four corners (run O), far below every onset code.
2. fc at the reset code. fc is found by successive approximation from its MSB with qc = 0. A
   bit is kept while f0 stays above 2.442 GHz, since each bit adds capacitance, and the final
   code is whichever of the last kept code and the next one up lies nearer to 2.442 GHz.
3. qc from below. qc is found the same way over its 7 bits, each trial adding one bit to the
   codes kept so far. A bit is kept while the tank is stable and Q is below 30 (80 for the Q = 80
   setting). A trial whose tank oscillates, or whose Q cannot be measured, counts as too high.
   After such a trial the code returns to the kept one, and the next measurement must wait for
   the tail's bias to recover from the limit cycle, which takes far longer than the ring: a
   measurement 45 ns after the return reads Q several percent low. qtune waits 16 clocks
   (400 ns). The final code is whichever of the last kept code and the next one up lies nearer
   to the target, the latter only if its tank is stable.
4. fc again at that qc. The pair's capacitance grows with its tail current, so f0 at the Q = 30
   code lies 1.2 to 4.9 MHz below f0 at the reset code on the same bank code (run O).
5. Steps 2 to 4 once more, with qc held at the code found in step 3 instead of the reset code.
   The Q code of step 3 was found at the reset code's f0, so it can end one step high: at ss_hot
   the first pass ends on qc 46 (Q 30.48) for Q = 30 and on qc 78 (Q 82.84) for Q = 80, and the
   second on qc 45 (Q 29.85) and qc 77 (Q 78.81) (run O).

Each trial measures f0 at the peak of the differential response and Q as f0 over the
half-power bandwidth. The benches in simulation use benches/trim.ctl, the small-signal
reference search. It runs step 2 at qc = 32 and no step 5: an AC analysis reads an oscillating
tank as a peak of the same |Q| whose phase rises through f0, so the bench search can start
there and tells the two branches apart by the phase. On silicon qc = 32 is not safe, since
ff_cold reads Q 270 there (docs/records/codes.md), and the first Q trial of either search,
qc = 64, oscillates at tt, ss_cold and ff_cold.

Run O also runs steps 1 to 5 in AC on the transistors at each sign-off corner (trim.ctl with
its first bank search at qc 0, then at the code found; docs/records/temperature.md). They land
on the bench search's codes at every corner and target. In AC an oscillating
trial leaves no ring, so the wait in step 3 was not run.

### Trimmed codes

Codes and figures at 1.2 V, transistors against the model, from run M (below). Transistor
figures are the whole filter with the drawn core extracted. The last column is the Q = 80 code
that the q80 bench finds, from run S.

| corner | fc | qc | f0, MHz | Q | gain, dB | noise, nV/rtHz | fc, qc at Q = 80 |
|---|---|---|---|---|---|---|---|
| tt | 14 | 23 | 2441.5 / 2439.5 | 29.88 / 29.92 | 16.04 / 16.03 | 2.61 / 2.60 | 14, 47 |
| ss_cold | 7 | 8 | 2438.2 / 2436.8 | 29.94 / 29.98 | 15.37 / 15.37 | 2.28 / 2.28 | 7, 29 |
| ss_hot | 6 | 45 | 2445.0 / 2442.6 | 29.85 / 29.89 | 14.55 / 14.53 | 3.33 / 3.33 | 6, 77 |
| ff_cold | 24 | 7 | 2439.7 / 2438.3 | 29.48 / 29.53 | 17.33 / 17.34 | 1.99 / 1.98 | 24, 24 |

Each pair of figures reads transistors / model, the model being the tank relation (model/relation.py)
at its own f0. The relation's f0 lies 1.4 to 2.5 MHz under the transistors' peak, because Rpl grows as
f^2 and lifts |Z| above the susceptance's zero; the admittance grid, which the records use, finds the
peak within 0.1 MHz.

### Onset codes

The onset code is the lowest Q code whose tank oscillates at the trimmed bank code, found by
bisection on the AC trial of the trim (the output's phase rising through f0). The margin is the
onset code less the trimmed Q code. From run O, the whole filter with the core extracted at each
sign-off corner, 1.2 V.

| corner | Q at qc 0 | Q = 30: fc, qc | Q | onset code | margin | Q = 80: fc, qc | Q | onset code | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.94 | 14, 23 | 29.88 | 64 | 41 | 14, 47 | 78.85 | 64 | 17 |
| ss_cold | 21.80 | 7, 8 | 29.94 | 44 | 36 | 7, 29 | 81.52 | 44 | 15 |
| ss_hot | 13.13 | 6, 45 | 29.85 | 99 | 54 | 6, 77 | 78.81 | 99 | 22 |
| ff_cold | 21.33 | 24, 7 | 29.48 | 35 | 28 | 24, 24 | 82.31 | 35 | 11 |

Q at qc 0 is at the Q = 30 bank code.

### Temperature and re-trimming

With the codes held, the supply may move over 1.14 to 1.26 V: rows q_supply, f0_supply and
step_decay in the results table give the drift of Q and f0 and show that the ring after a step
still decays. Temperature moves Q much further. Run T trims the filter to Q = 30 at 27, -40 and
85 C at tt, ss and ff (passives typical, wcs and bcs as the sign-off corners pair them), holds
each trim's codes while the temperature moves from -40 to 85 C in 5 C steps, and reads Q at
every step and the onset code at -40, -15, 10, 27, 50 and 85 C
(docs/records/temperature.md).

Q rises as the part cools, by about 1% a degree near Q = 30. At tt the codes trimmed at 27 C
read Q 61.09 at -40 C and 20.35 at 85 C. The onset code falls as the part cools (at tt, 90 at
85 C and 41 at -40 C), so codes trimmed hot oscillate when the part cools: the Q = 30 codes of
85 C oscillate at -35 C and below at tt, ss and ff. Codes trimmed at
27 C or colder stay stable over the whole range, with at least 15 codes of margin.

**Re-trim rule.** Re-trim after the temperature has moved by more than 7 C from the temperature
of the last trim. In run T every step up to 7 C kept Q within 27 to 33 on a stable tank at every
process and trim temperature, and the first step that did not was 12 C (ss trimmed at 27 C,
cooling: Q 33.53 at 15 C). Linear in Q between the hold temperatures, the least step at which Q
leaves 27 to 33 is 9.2 C (ff trimmed at 27 C, heating). A re-trim follows the procedure above from the reset code,
since a code held from a warmer trim may oscillate.

## Start-up tuning loop: sequencer

qtune (rtl/qtune.sv, synthesisable SystemVerilog, one clock of 40 MHz) trims the filter at
start-up with the calibration transconductor, the amplitude detector and the comparator on the
tank (cal_gm, det and cmp, built separately and not yet in qbpf). It drives the codes, asks the
radio's synthesizer for a calibration tone, and decides each step from one comparator bit, so
that two detector readings are only ever compared at one bank code and at equal amplitude.

| pin | direction | function |
|---|---|---|
| clk | in | 40 MHz; gated inside after done or err |
| rst_n | in | asynchronous reset, low: fc 16, qc 0, e 0, everything off |
| start | in | a rising edge, or start high when rst_n is released, starts a trim; ignored while one runs |
| mode | in | 0 for Q 30, 1 for Q 80; sampled at start (also drives qbpf's mode pin) |
| tone_ready | in | the synthesizer has settled on the requested tone |
| cmp | in | the comparator's decision |
| fc[4:0], qc[6:0] | out | the codes |
| cal_c, cal_e | out | the 12 centre units and the 5 edge units of cal_gm |
| det_en | out | det and cmp on |
| smp, lat | out | the comparator's sample (stored as smp falls) and strobe (rising lat) |
| tone[1:0] | out | the tone asked of the synthesizer: 0 none, 1 centre, 2 low edge, 3 high edge |
| offset[5:0] | out | offset word e, two's complement, 0.5 MHz a step (-16 to +15.5 MHz) |
| done, err | out | done rises at the end; err rises with it when no balance was found, with the reset codes |

### Sequence

A decision is two measurements. The first setting is applied, qtune waits for tone_ready and
then a settling count (6 clocks in the Q 30 mode, 8 in the Q 80 mode) with smp high, and smp
falls. One clock later the second setting is applied, and after tone_ready and the count lat
rises; cmp is read two clocks later. When the synthesizer already sits at the second setting's
tone, the order swaps and qtune reads cmp inverted, so that consecutive decisions share a tone.
A measurement with the units off needs no tone, so the synthesizer retunes during it.

1. Check: six decisions of the tank without tone against the centre at 12 units, in both
   orders, so that a missing tone or a comparator stuck at either level raises err.
2. Bank: successive approximation on fc from 16 at qc 0, each trial comparing the low edge
   with the high edge at 17 units (the high edge larger while f0 lies above f_t). It leaves the
   code c just above f_t and c + 1 below it.
3. Peak: at c and at c + 1, successive approximation on e with the same balance finds the
   tank's own peak f_p, between f_t + e and f_t + e + 0.5 MHz. The code whose f_p is nearer f_t
   is kept; a search that runs out of the offset word's range loses to the other code.
4. Q: successive approximation on qc from 64, the tones centred on f_p. Each trial first
   compares the tank at the trial code without tone (smp) with the centre at the reset code qc 0
   (lat): a tank that oscillates reads its limit cycle, larger than that, and the bit clears.
   The reference is taken at qc 0 because a limit cycle reads the same with or without the tone,
   so a reference at the trial code itself could not tell. Otherwise the centre at 12 units
   (smp) is compared with the high edge at 17 units (lat); a larger edge means Q below Q_aim and
   the bit stays.
5. The peak again at the final qc (the pair's capacitance moves f0 by a few MHz between qc 0 and
   the Q = 30 code). If f_p lies more than half a bank step (5.75 MHz) from f_t, the neighbouring
   code is searched too and the nearer kept. Then Q's last two bits again; when they end at the
   edge of their block of four codes, qtune follows the balance code by code past it (at most 4
   codes), since the upper bits were decided with the tones off the moved peak.
6. Done: the codes hold; tone, cal_c, cal_e, det_en, smp and lat go low and the clock stops.

err rises with done, and the codes return to reset, when a check fails, tone_ready does not rise
within 1024 clocks (25.6 us), the bank search ends at code 31, both peak searches (or the peak
search at the final code) leave the offset word's range, or the Q search ends at qc 0.

### What it needs of the synthesizer

| item | requirement |
|---|---|
| tones | f_t + e, f_t + e - D, f_t + e + D, with f_t = 2.442 GHz and e in 0.5 MHz steps over -16 to +15.5 MHz |
| D | f_t / (2 Q_aim): 40.03 MHz in the Q 30 mode (Q_aim 30.50), 14.76 MHz in the Q 80 mode (Q_aim 82.75) |
| tone_ready | low within 2 clocks of a new tone or offset word, high once the tone is within D/100 |
| retune time | assumed 5 us; qtune waits on tone_ready, not on a count |
| no tone (tone = 0) | calp high and caln low |

Q_aim is the target plus half the mean Q step next to it over the four corners of the codes
record, so that the approximation, which ends on the code just below the balance, lands on
either side of the target (rtl/tb/filter_tables.py computes it from docs/records/codes_tables.csv;
the Q 30 figure is 30.50 where the architecture estimated about 30.75).

### Loop time

The trim takes 59 to 80 retunes and 884 to 1299 clocks of measurement (22 to 32 us) in the RTL
testbench below. With a 5 us retune that is about 0.3 to 0.4 ms. The retunes are about 6 for the check and the bank,
2 per trial of each peak search (12 a code) and 2 per Q trial; ss_hot, whose peak moves past half
a bank step between qc 0 and its Q = 30 code, adds a neighbour's search (12 more).

### RTL testbench

rtl/tb/qtune_tb.sv (Icarus, `make rtl`) runs qtune against a behavioural filter whose f0 and Q at
every (fc, qc) come from the codes record at tt, ss_cold, ss_hot and ff_cold (the bank sweep at
the Q = 30 code and the Q sweep at its bank code, composed by the tank relation in
rtl/tb/filter_tables.py; the composed onset codes equal the onset codes above). The tank's
envelope follows the tone's current times |Z(f)| of the second-order tank with its own time
constant, and past the onset grows to a 0.3 V limit cycle. det averages over 25 ns; the tank's
noise (150 uV rms at Q 30, both quadratures, band-limited by the tank), det noise, the
comparator's kT/C noise and a residual offset are drawn from fixed seeds, so that 3 sigma of a
decision equals the detector change for 1% of Q at the edge. The synthesizer slews with a 60 ns
time constant and raises tone_ready 100 ns after it is within D/100 (the retune scaled down about
12 times); every smp and lat with the units on is checked to fall on a settled tone.

Run: `signoff sim signoff/qbpf.toml qtune` (command bench `make -s rtl-bench`, logic against the
behavioural filter from the codes record, which ran on the extracted core). failures = 0.

| corner | Q 30 mode: fc / qc | Q | f0 error (MHz) | Q 80 mode: fc / qc | Q | f0 error (MHz) |
|---|---|---|---|---|---|---|
| tt | 14 / 23 | 29.86 | -0.64 | 14 / 47 | 78.63 | -2.58 |
| ss_cold | 7 / 8 | 29.92 | -3.90 | 7 / 29 | 81.34 | -5.87 |
| ss_hot | 6 / 46 | 30.45 | +2.87 | 6 / 77 | 78.55 | +0.82 |
| ff_cold | 24 / 7 | 29.47 | -2.44 | 24 / 24 | 82.14 | -4.37 |

The other cases pass: the reset test (no unknown output during or after reset), rst_n pulsed
mid-run and a clean run after it, start while busy, err with no tone, with no tone_ready and with
cmp stuck at 0 and at 1 (the codes at reset each time), a clean run after err, and no gated clock
edge or output change in 200 clocks after done. Over 20 further seed sets (`+seed=1` to `+seed=20`)
every case passed; the landed Q code moved by one code at tt and ff_cold in the Q 30 mode (24 and
8, Q 30.72 and 30.83) and between 75 and 78 at ss_hot in the Q 80 mode (Q 71.6 to 82.5). A
majority of 3 decisions on Q's last two bits (`+define+VOTES=3`, 10 seed sets) gave the same
spread for 12 more retunes, so qtune decides each bit once.

## Results

The runs behind the figures:

| run | command | what it simulates |
|---|---|---|
| S | `make signoff`, which runs `signoff run signoff/qbpf.toml` | the whole filter at the four corners and each row's supply points, with the drawn core extracted |
| B | `make signoff`, which runs `signoff run` on signoff/neg_gm.toml, signoff/tail_dac.toml and signoff/cap_bank.toml | each drawn block alone, extracted, at tt, ss_hot and ff_cold, with the kit's DRC and LVS |
| M | `signoff sim signoff/qbpf.toml model` | the filter trimmed at each corner at 1.2 V, each block alone at those codes, and the Python model built from them |
| L | `make layout` | the drawn core in build/gds |
| T | `make record-temperature`, which runs `signoff sim docs/records/records.toml temperature --corner tt_typ,ss_wcs,ff_bcs -j 2` | the whole filter at tt, ss and ff with the sign-off's passives, core extracted, 1.2 V, trimmed at 27, -40 and 85 C and held over -40 to 85 C (docs/records/temperature.md) |
| O | `make record-temperature`, which also runs `signoff sim docs/records/records.toml onset --corner tt,ss_cold,ss_hot,ff_cold -j 2` | the whole filter at the four sign-off corners, core extracted, 1.2 V: trims to Q = 30 and 80 by the bench search and from the reset code, Q at qc 0, onset codes |

Sources: "schematic, core extracted" is the whole filter in ngspice with neg_gm, tail_dac and
cap_bank as their extraction (capacitance only), gm_in, buffer and bias as schematics with
estimated wire loads, and the inductor as its pi-model (signoff prints such rows "on the
schematic"). "Extracted layout" is a drawn block alone from its extraction. "Model" is
model/qbpf.py built from block simulations at the same corner.

| row | limit (the specification's) | worst | where | over the corners | source | run | status |
|---|---|---|---|---|---|---|---|
| function_tt: f0 +/- 200 MHz rejection, transient | >= 10 dB | 13.71 dB | tt | | schematic, core extracted | S | met |
| function, every corner | >= 10 dB | 13.59 dB | ff_cold | 13.59 to 13.73 dB | schematic, core extracted | S | met |
| f0_error at the best bank code | +/-15 MHz | -3.82 MHz | ss_cold, 1.2 V | -3.82 to +3.02 MHz | schematic, core extracted | S | met |
| q_enh at the best Q code | 27 to 33 | 29.48 | ff_cold, 1.2 V | 29.48 to 29.94 | schematic, core extracted | S | met |
| q_supply, codes fixed, 1.14 to 1.26 V | +/-5% | -1.38% | ff_cold, 1.14 V | -1.38 to +1.06% | schematic, core extracted | S | met |
| step_decay, codes fixed | >= 0 dB | 88.2 dB | ss_cold, 1.26 V | 88.2 to 91.5 dB | schematic, core extracted | S | met |
| f0_supply, codes fixed | +/-8 MHz | -0.11 MHz | ss_cold, 1.14 V | -0.11 to +0.11 MHz | schematic, core extracted | S | met |
| ripple, 100 MHz on vdd, with mismatch | <= -30 dB | -51.4 dB | ss_hot, sample 6 | -77.3 to -51.4 dB | schematic, core extracted | S | met |
| gain at f0 | >= 12 dB | 14.21 dB | ss_hot, 1.14 V | 14.21 to 17.62 dB | schematic, core extracted | S | met |
| noise at f0, input-referred, .noise | <= 4 nV/rtHz | 3.42 nV/rtHz | ss_hot, 1.14 V | 1.96 to 3.42 nV/rtHz | schematic, core extracted | S | met |
| power, buffer and bias included | <= 10 mW | 5.21 mW | tt | | schematic, core extracted | S | met |
| model_q, the tank relation's Q against the transistors' | +/-10% | +0.17% | ff_cold, 1.2 V | +0.13 to +0.17% | model against schematic, core extracted | S | met |
| q80 at the best Q = 80 code (stretch) | 68 to 92 | 82.31 | ff_cold, 1.2 V | 78.81 to 82.31 | schematic, core extracted | S | met |
| iip3, two tones in band (stretch) | >= -20 dBm | -22.50 dBm | tt | | schematic, core extracted | S | missed; the model's admittance grid -22.62 dBm at tt (M) |
| neg_gm: Gm0 a side at f0, 133 uA tail (block row) | 0.93 to 1.07 mS | 1.057 mS | ff_cold | 0.955 to 1.057 mS | extracted layout | B | met |
| tail_dac: worst step, 10 mismatch samples (block row) | <= 0.5 LSB | 0.24 LSB | tt, sample 5 | 0.08 to 0.24 LSB | extracted layout | B | met |
| cap_bank: f0 step at the f0 code (block row) | <= 15 MHz | 12.5 MHz | ss_hot | 10.3 to 12.5 MHz | extracted layout | B | met |
| cap_bank: loss a side at the f0 code (block row) | <= 187.3 uS | 176.2 uS | ff_cold | 120.0 to 176.2 uS | extracted layout, rc | B | met |

The block rows are the project's own, with limits from the architecture's budgets; the
specification sets no limit on a single block. Runs S and B ended SIGNOFF PASS for the filter
and SIGNOFF PASS for each drawn block, with DRC clean and LVS matched on all three.

## What is not met

- iip3 (stretch) is missed: -22.50 dBm at tt against -20 dBm, after two recorded attempts
  (design review record, DR10). The model's admittance grid reads -22.62 dBm there (run M), and
  IIP3 against tone level is in docs/records/levels.md.
- Iref is 15.9% above tt at ff, 85 C with bcs passives, a crossing outside the sign-off corners,
  against the architecture's +/-15% budget. The DAC and gm_in are sized for +/-20%, and every
  row of the ac bench held there; no other bench ran at that crossing.
- Headroom under the architecture's 50 mV at 1.14 V (docs/records/headroom.md, `make headroom`):
  at ss_hot gm_in's current sink keeps 21 mV and the bias output that sets vcmi 28 mV; at the
  crossings gm_in's sink falls to 3 mV (ss, 85 C, bcs passives). Every locked row holds at
  ss_hot, 1.14 V.
- The sizing procedure's own check of the bank's loss reads 10.6% of the tank's loss at
  ff_cold's f0 code and 11.0% at code 31 at tt, against 10% (docs/sizing.md); at the architecture's
  condition (tt, the Q = 30 codes) it is 6.8%.
- The start-up tuning loop is not built: the codes must be written by the radio, as Trimming
  describes.

Not shown by any run:

- The wait after an oscillating trial: a wait of 45 ns fails (Q reads low); a wait that is
  enough is not shown by any run (see Trimming). The procedure from the reset code ran in AC
  only (run O), and the benches trim with benches/trim.ctl.
- Codes held across temperature at the crossings' pairs of process and passives, and between
  the hold temperatures of run T (5 C apart, with 27 C added).
- gm_in, buffer and bias as layout, and the inductor as a drawn device. Their wire loads are
  estimates in ip/qbpf.sp, and the inductor must meet the pi-model in devices/ind5n_ct.sp
  (5 nH differential, centre-tapped, Q0 of 15 at 2.442 GHz and 27 C).
- The input impedance and match to the LNA, and 1 dB compression on the transistors (the
  model's is in docs/records/levels.md: -31.9 dBm at tt).

## Plots

![Response at each corner](plots/response.png)

`plots/response.png` shows the gain from inp-inn to outp-outn from 2.2 to 2.7 GHz at each
corner's 1.2 V codes, transistors (schematic, core extracted) as a broad pale line and the model
dashed over it. It is made by docs/plots/plot_response.py from run M (`make plots`), which also
computes the largest difference between the two over 2.2 to 2.7 GHz at every corner and prints
it at the plot's foot: 0.019 dB in run M at this commit.

![neg_gm](plots/layout_neg_gm.png) ![tail_dac](plots/layout_tail_dac.png) ![cap_bank](plots/layout_cap_bank.png)

`plots/layout_neg_gm.png`, `plots/layout_tail_dac.png` and `plots/layout_cap_bank.png` show
each drawn block's drawing layers in the kit's colours, with implant, marker, pin and text
layers hidden. They are rendered by KLayout from run L's build/gds/NAME.gds and framed in um by
docs/plots/plot_layout.py (`make plots`).

The records too long for CI (`make records`) have their own plots, each drawn by
benches/records/gather.py from the run that its record under docs/records/ names: the model
as lines over every code, level or frequency, the whole filter on transistors (core extracted)
as markers.

![f0 against the bank code](plots/f0_code.png) ![Q against the Q code](plots/q_code.png)

`plots/f0_code.png` and `plots/q_code.png`: f0 at every bank code and Q at every Q code at each
corner, 1.2 V, the other code trimmed (docs/records/codes.md). Q turns negative past the code
where the pair's Gm0 cancels the tank's loss: the tank would oscillate there, and the trim never
keeps such a code.

![Noise against frequency](plots/noise.png) ![IIP3 against tone level](plots/iip3_level.png)

`plots/noise.png`: input-referred noise from 2.2 to 2.7 GHz at each corner, with .noise points
of the whole filter (docs/records/noise.md). `plots/iip3_level.png`: IIP3 and the two tones'
gain change against tone level, with the two-tone transients at tt (docs/records/levels.md).

![Q at the Q = 80 codes](plots/q80.png)

`plots/q80.png`: Q at the codes that the trim aimed at Q = 80 finds, model against transistors
(docs/records/q80.md).

![Q and the onset margin against temperature, codes held](plots/temperature.png)

`plots/temperature.png`: from run T (`make record-temperature`, transistors, core extracted),
Q of the codes trimmed at 27 C (solid), -40 C (dashed) and 85 C (dotted) at tt, ss and ff as the
temperature moves with the codes held, the window 27 to 33 shaded and oscillating points marked
x, and the onset code less the held code at six temperatures (docs/records/temperature.md).

## Drawn core

Each block is one top cell in build/gds/NAME.gds, drawn by layout/draw_core.py (`make layout`)
from the netlists in ip/, with every port labelled on its metal. docs/layout.md describes the
arrangements.

| block | size | area | ports |
|---|---|---|---|
| neg_gm | 10.52 x 7.56 um | 80 um2 | tp, tn, tail on Metal3; vss on the Metal1 ring |
| tail_dac | 70.44 x 85.08 um | 5993 um2 | qc0 to qc6 and vdd on Metal4 at the top edge; nb, ncas on Metal5 at the top; tail on Metal5 along the bottom; vss on Metal1 |
| cap_bank | 82.67 x 114.92 um | 9500 um2 | tp, tn on TopMetal1 at the top; fc0 to fc4 on Metal1 at the sides; vss, vdd on Metal1 |
| core | | 15573 um2 | |

The areas are the cells' bounding boxes. The input pair, the buffer, the bias and the 5 nH
inductor are not drawn, so the filter's final area is not known yet.
