* RING MODULATOR BENCH MODEL
* Anode grounded at the pad. J is the cathode side of the junction, so v(J)
* is the reverse bias across it.
.subckt ring K J A
cpad K A 150f
rseries K J 100
cjunction J A 50f
.ends ring
