* bias: reference current from vref through rppd, mirrors for every bias net

.subckt bias vref ngm ncg nb ncas nbuf vcmi vdd vss

* reference: vref, rppd, tap for ncas, rppd, long-L diode
* 30.6 kOhm in all for 20 uA at tt; the tap sits 17.5 kOhm above nb, about 0.35 V,
* where the DAC's 3 um mirror units keep their margin at the hot corners
xr1a vref ncas vss rppd w=1u l=50.4u b=0
xr1b ncas nb vss rppd w=1u l=67.3u b=0

* nb diode: four of the tail DAC's 3 um x 3 um units at 5 uA each
xmr1 nb nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmr2 nb nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmr3 nb nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmr4 nb nb vss vss sg13_lv_nmos w=3u l=3u ng=1

* nb and ncas decoupling
xcnb nb vss cap_cmim w=25u l=25u
xcncas ncas vss cap_cmim w=18u l=18u

* 20 uA into the pmos mirror: four units, cascoded like the tail DAC
xmn1 an1 nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmn2 an2 nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmn3 an3 nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmn4 an4 nb vss vss sg13_lv_nmos w=3u l=3u ng=1
xmc1 pg ncas an1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xmc2 pg ncas an2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xmc3 pg ncas an3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xmc4 pg ncas an4 vss sg13_lv_nmos w=1u l=0.5u ng=1

* pmos mirror, 5 um x 1 um fingers at 0.4 uA per square: Vdsat stays near
* 0.13 V, since vcmi sits within 0.2 V of vdd at 1.14 V
xmp0 pg pg vdd vdd sg13_lv_pmos w=50u l=1u ng=10
* pg rides vdd, so the mirror outputs hold their current through ripple
xcpg pg vdd cap_cmim w=10u l=10u

* ngm: one finger of the gm_in sinks (2.5 um x 0.5 um) at 15 uA
xmp1 ngm pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmg ngm ngm vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
xcngm ngm vss cap_cmim w=18u l=18u

* vcmi: a 1 um finger of the gm_in pair at its current density (43 uA)
* stacked on rppd, so the sinks see about 0.2 V whatever the pair's Vgs
xmp2 vcmi pg vdd vdd sg13_lv_pmos w=115u l=1u ng=23
xmv vcmi vcmi xs vss sg13_lv_nmos w=1u l=0.13u ng=1
xrx xs vss vss rppd w=1u l=20u b=0
* 2 pF: the pmos drain junction couples vdd ripple onto vcmi
xcvcmi vcmi vss cap_cmim w=36u l=36u

* nbuf: one finger of the buffer sinks (1 um x 0.5 um) at 23 uA
xmp3 nbuf pg vdd vdd sg13_lv_pmos w=60u l=1u ng=12
xmb nbuf nbuf vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xcnbuf nbuf vss cap_cmim w=25u l=25u

* ncg sits at vdd. The tank is centred on vdd, so the cascode keeps Vds = Vgs
* and the pair below it gets all the headroom left at 1.14 V.
* 10 kOhm and 1 pF keep rail noise above 17 MHz off the cascode gates.
xrcg vdd ncg vss rppd w=1u l=38u b=0
xccg ncg vss cap_cmim w=25u l=25u

.ends bias
