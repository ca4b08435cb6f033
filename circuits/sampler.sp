* sampler: preamp and HBT master-slave latch

* input stage: bias diode, preamp and its tail
* The lane's pulse runs load the amplifier with this stage alone.
.subckt sampler_input inp inn itp itn ib vcc vss

* mirror diode, 16 x Nx=1 at 6.25 uA each keeps ib's node near 0.80 V at ss_cold
xd ib ib vss vss npn13G2 Nx=1 m=16

* preamp tail, 12 x Nx=8 at 6:1 to the diode, 0.6 mA
xtpre pt ib vss vss npn13G2 Nx=8 m=12

* 960 ohm per side sets 1/gm near 1.05 kohm, so 1.25 uA of trim is 1.3 mV at the input
* and the pair stays linear past +-250 mV
xqp1 itn inp pe1 vss npn13G2 Nx=1
xqp2 itp inn pe2 vss npn13G2 Nx=1
xre1 pe1 pc vss rppd w=2u l=7.1u
xre2 pe2 pc vss rppd w=2u l=7.1u
* drops 0.24 V so the tail stays under 1.2 V at ff_hot with the input CM at VCC-0.25
xrt pc pt vss rppd w=2u l=2.8u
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
xqk1 qp mp mp vss npn13G2 Nx=1
xqk2 qn mn mn vss npn13G2 Nx=1
xrsp vcc qp vss rppd w=2u l=3.2u
xrsn vcc qn vss rppd w=2u l=3.2u

.ends sampler
