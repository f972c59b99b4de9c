* cmp: offset-cancelled comparator, three auto-zeroed inverter stages and a flip-flop on lat

.subckt cmp det smp lat cmp nb vdd vss

* clocks: smp for stage 1, then two delayed copies, so that each stage is released while
* the next still auto-zeroes and stores the step that the release injects
xa1p smpb smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa1n smpb smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa2p smp1 smpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2n smp1 smpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 20 kOhm into 50 fF: about 1 ns a delay
xd1r smp1 dl1 vss rppd w=0.5u l=38u b=0
xd1c dl1 vss cap_cmim w=6u l=6u
xa3p smp2b dl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3n smp2b dl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa4p smp2 smp2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa4n smp2 smp2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2r smp2 dl2 vss rppd w=0.5u l=38u b=0
xd2c dl2 vss cap_cmim w=6u l=6u
xa5p smp3b dl2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa5n smp3b dl2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa6p smp3 smp3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa6n smp3 smp3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable: set by smp, held on its node between the two measurements, drained by a leak
* of about 40 nA from nb, so the stages are off within about 50 us of the last smp and
* the node is at vss at DC; 1 pF holds it within 0.2 V for 5 us (one synthesizer retune)
xes en smpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xec en vss cap_cmim w=26u l=26u
xel en nb vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xe1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xe1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* preamplifier supplies, off with en, one a stage: with one shared supply the later stages'
* current, which falls as they saturate, moved stage 1's trip point by far more than the signal
xhp1 va1 enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xhp2 va2 enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xhp3 va3 enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* stage 1: 1 pF from det (kT/C 64 uV); L = 0.5 um for a gain near 20 at about 15 uA
xc1 det a1 cap_cmim w=25.8u l=25.8u
xi1p o1 a1 va1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xi1n o1 a1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xz1n a1 smp o1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xz1p a1 smpb o1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* stage 2: 200 fF, ten times its input capacitance
xc2 o1 a2 cap_cmim w=11.5u l=11.5u
xi2p o2 a2 va2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xi2n o2 a2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xz2n a2 smp2 o2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xz2p a2 smp2b o2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* stage 3
xc3 o2 a3 cap_cmim w=11.5u l=11.5u
xi3p o3 a3 va3 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xi3n o3 a3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xz3n a3 smp3 o3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xz3p a3 smp3b o3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* off: every stage node at vss, so that no node floats in use (an operating point then has
* one answer) and the gates after o3 sit at a rail
xo3off o3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2off o2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo1off o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xva1off va1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xva2off va2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xva3off va3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa1off a1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa2off a2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa3off a3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* three inversions: d = 1 when det rose after smp
xdp d o3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdn d o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* flip-flop on lat's rising edge: master open while lat = 0, slave while lat = 1
xl1p latb lat vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xl1n latb lat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p latp latb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xl2n latp latb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* master
xt1n d latb m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1p d latp m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm1p mq m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1n mq m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2p mf mq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm2n mf mq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2n mf latp m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2p mf latb m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* slave
xt3n mq latp s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt3p mq latb s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1p sq s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1n sq s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2p sf sq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs2n sf sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt4n sf latb s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt4p sf latp s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* off: the slave set, cmp = 0, so the latch has one state in use
xs1off s1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* output: s1 holds not d, so cmp = d as it stood at lat's edge
xop cmp s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon cmp s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends cmp
