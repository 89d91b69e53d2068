* caystack RF ports: 50 ohm source with a stepped envelope, and a 50 ohm load

* The deck's envelope source sets the open-circuit amplitude, twice the amplitude into a match.
.func open_amplitude(dbm) {2*sqrt(0.1*10**(dbm/10))}
brf rf_source 0 v = v(envelope)*sin(6.283185307*900e6*time)
rrf rf_source RFIN 50
rload RFOUT 0 50

