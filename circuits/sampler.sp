* sampler: preamp and HBT master-slave latch

* tail unit, 12 x Nx=8 so the 6:1 ratio to the 16-unit diode averages mismatch
.subckt sampler_tail c b vss
xq1 c b vss vss npn13G2 Nx=8
xq2 c b vss vss npn13G2 Nx=8
xq3 c b vss vss npn13G2 Nx=8
xq4 c b vss vss npn13G2 Nx=8
xq5 c b vss vss npn13G2 Nx=8
xq6 c b vss vss npn13G2 Nx=8
xq7 c b vss vss npn13G2 Nx=8
xq8 c b vss vss npn13G2 Nx=8
xq9 c b vss vss npn13G2 Nx=8
xq10 c b vss vss npn13G2 Nx=8
xq11 c b vss vss npn13G2 Nx=8
xq12 c b vss vss npn13G2 Nx=8
.ends sampler_tail

.subckt sampler inp inn clkp clkn qp qn itp itn ib vcc vss

* mirror diode, 16 x Nx=1 at 6.25 uA each keeps ib's node near 0.80 V at ss_cold
xd1 ib ib vss vss npn13G2 Nx=1
xd2 ib ib vss vss npn13G2 Nx=1
xd3 ib ib vss vss npn13G2 Nx=1
xd4 ib ib vss vss npn13G2 Nx=1
xd5 ib ib vss vss npn13G2 Nx=1
xd6 ib ib vss vss npn13G2 Nx=1
xd7 ib ib vss vss npn13G2 Nx=1
xd8 ib ib vss vss npn13G2 Nx=1
xd9 ib ib vss vss npn13G2 Nx=1
xd10 ib ib vss vss npn13G2 Nx=1
xd11 ib ib vss vss npn13G2 Nx=1
xd12 ib ib vss vss npn13G2 Nx=1
xd13 ib ib vss vss npn13G2 Nx=1
xd14 ib ib vss vss npn13G2 Nx=1
xd15 ib ib vss vss npn13G2 Nx=1
xd16 ib ib vss vss npn13G2 Nx=1

* tails from 100 uA: preamp 0.6 mA, master 1.2 mA, slave 0.6 mA
xtpre pt ib vss sampler_tail
xtmas1 mt ib vss sampler_tail
xtmas2 mt ib vss sampler_tail
xtsla st ib vss sampler_tail

* preamp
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
