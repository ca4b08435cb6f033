* receive termination

.subckt rx_term inp inn vcm vss

* 50 ohm per side, 20 um wide for the power-up charge
* The host's coupling capacitors charge through these at up to 17.2 mA (ff), so 20 um keeps that
* and a full-swing input's 4 mA under the kit's 1.2 mA per um of rppd width.
xrp inp vcm vss rppd w=20u l=3.581u
xrn inn vcm vss rppd w=20u l=3.581u

* centre tap decoupling, 3.8 pF
xcvcm vcm vss cap_cmim w=50u l=50u

.ends rx_term
