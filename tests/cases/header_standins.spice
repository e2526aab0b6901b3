* Header for runs of the behavioural stand-ins alone (no kit devices): the typical corner's conditions.
.temp 27
.param vdd=1.2
.param coil_q=11
.param coil_l=1.0
