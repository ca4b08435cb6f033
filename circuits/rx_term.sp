* receive termination

.subckt rx_term inp inn vcm vss

* 50 ohm per side, 10 um wide for the 8 mA peak of a full-swing input
xrp inp vcm vss rppd w=10u l=1.655u
xrn inn vcm vss rppd w=10u l=1.655u

* centre tap decoupling, 3.8 pF
xcvcm vcm vss cap_cmim w=50u l=50u

.ends rx_term
