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
