* sampler: preamp and HBT master-slave latch

* input stage: bias diode, preamp and its tail
* The lane's pulse runs load the amplifier with this stage alone.
.subckt sampler_input inp inn itp itn ib vcc vss

* mirror diode, 16 x Nx=1 at 6.25 uA each keeps ib's node near 0.80 V at ss_cold
xd ib ib vss vss npn13G2 Nx=1 m=16

* preamp tail, 12 x Nx=8 at 6:1 to the diode, 0.6 mA
xtpre pt ib vss vss npn13G2 Nx=8 m=12

* tail cascode
* In idle the amplifier's outputs sit at VCC and the pair's emitters follow them up, so a 3.3 V
* nmos holds the tail at its gate less one Vgs. An HBT cascode leaves no room at ss_cold between
* its own and the tail's base-collector limits. 40 um keeps 0.34 V of Vds there. An 80 um
* cascode widened the aperture by about 1 ps at tt.
xmc pc vg pt vss sg13_hv_nmos w=40u l=0.45u ng=4 ad=11.6p as=11.6p pd=80.58u ps=80.58u
* 150 kohm bleed gives the cascode a defined Vgs while the tail is off
xrb pt vss vss rppd w=0.5u l=295.11u

* cascode gate reference, 15 uA from VCC into a replica at the cascode's density
* It stays on in idle. 50 kohm puts the tail near 0.6 V (0.49 V at ss_cold), because the
* cascode's Vgs runs up to 0.1 V above the replica's at its low Vds.
xrg1 vcc vg vss rppd w=0.5u l=123.786u
xmg vg vg gx vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrg2 gx vss vss rppd w=0.5u l=98.186u
xcg vg vss cap_cmim w=25.82u l=25.82u

* 960 ohm per side sets 1/gm near 1.05 kohm, so 1.25 uA of trim is 1.3 mV at the input
* and the pair stays linear past +-250 mV
xqp1 itn inp pe1 vss npn13G2 Nx=1
xqp2 itp inn pe2 vss npn13G2 Nx=1
xre1 pe1 pc vss rppd w=2u l=7.1u
xre2 pe2 pc vss rppd w=2u l=7.1u
* 400 ohm sets the preamp pole near 15 GHz; its gain of 0.37 is enough, since the
* trim and threshold currents are referred to the input through 1/gm alone
xrlp vcc itp vss rppd w=2u l=2.8u
xrln vcc itn vss rppd w=2u l=2.8u
cwp itp vss 5f
cwn itn vss 5f

.ends sampler_input

.subckt sampler inp inn clkp clkn qp qn itp itn ib vcc vss

* preamp and bias diode
xin inp inn itp itn ib vcc vss sampler_input

* latch tails, Nx=8 units at 6:1 to the diode: master 1.2 mA, slave 0.6 mA
xtmas mt ib vss vss npn13G2 Nx=8 m=24
xtsla st ib vss vss npn13G2 Nx=8 m=12

* latch tail bleeds, 100 kohm
* In idle the clock pairs carry only this current, which keeps their emitters under 1.2 V at ff_hot.
xrbm mt vss vss rppd w=0.5u l=196.65u
xrbs st vss vss rppd w=0.5u l=196.65u

* master, tracks while clkp is low
xqm1 mn itp me1 vss npn13G2 Nx=1
xqm2 mp itn me1 vss npn13G2 Nx=1
xqm3 mn mp me2 vss npn13G2 Nx=1
xqm4 mp mn me2 vss npn13G2 Nx=1
xqm5 me1 clkn mt vss npn13G2 Nx=1
xqm6 me2 clkp mt vss npn13G2 Nx=1
* 230 ohm x 1.2 mA gives 0.28 V per side, under the 0.4 V Vbc of the hold pair;
* the low load sets the tracking pole, which is most of the aperture
xrmp vcc mp vss rppd w=4u l=3.3u
xrmn vcc mn vss rppd w=4u l=3.3u
cwmp mp vss 3f
cwmn mn vss 3f

* slave, tracks while clkp is high
xqs1 qn mp se1 vss npn13G2 Nx=1
xqs2 qp mn se1 vss npn13G2 Nx=1
xqs3 qn qp se2 vss npn13G2 Nx=1
xqs4 qp qn se2 vss npn13G2 Nx=1
xqs5 se1 clkp st vss npn13G2 Nx=1
xqs6 se2 clkn st vss npn13G2 Nx=1
* cancel the slave pair's Cbc, whose kick from the old decision
* otherwise reaches the master at the very edge it decides on
* Each dummy's emitter sinks one 6.25 uA mirror unit instead of sitting on its base. At Vbe = 0 it
* made direct Newton fail at tt even from the sampler's own operating point. The equal currents
* into qp and qn lower both by about 2.6 mV.
xqk1 qp mp ek1 vss npn13G2 Nx=1
xqk2 qn mn ek2 vss npn13G2 Nx=1
xtk1 ek1 ib vss vss npn13G2 Nx=1
xtk2 ek2 ib vss vss npn13G2 Nx=1
xrsp vcc qp vss rppd w=2u l=3.2u
xrsn vcc qn vss rppd w=2u l=3.2u

.ends sampler
