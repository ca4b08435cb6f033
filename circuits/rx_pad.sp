* receive pad

.subckt rx_pad pad core vcc vss

* esd diodes, 46 fF together at a 1.7 V pad bias (tt, 5 GHz)
xdvdd vcc pad vss diodevdd_2kv
xdvss vcc pad vss diodevss_2kv

* pad metal stand-in, 155 fF brings the pad to 200 fF at tt
* The kit's bondpad model is empty, so the metal's plate capacitance is modelled here.
xcpad pad vss cap_cmim w=10.1u l=10.1u

* route to the termination, 0.6 ohm
xroute pad core vss rsil w=20u l=0.5u

.ends rx_pad
