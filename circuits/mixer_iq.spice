* Quadrature core pair: I and Q mixer cores on one RF gate pair and one bias
* Each channel has its own PMOS sources' gate, since each common-mode loop sets its own load current
.subckt mixer_iq VDD VSS GP GN LIP LIN LQP LQN IFIP IFIN IFQP IFQN NBIAS NCAS PBIASI PBIASQ PCAS
XI VDD VSS GP GN LIP LIN IFIP IFIN NBIAS NCAS PBIASI PCAS mixer_core
XQ VDD VSS GP GN LQP LQN IFQP IFQN NBIAS NCAS PBIASQ PCAS mixer_core
.ends mixer_iq
