name: log_lowpass
description: a corner that the specification does not have
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: ../..
default_conditions:
  corner:
    enumerate: [tt, nokit_ss]
  tune:
    typical: 1
parameters:
  fc_q:
    tool:
      ngspice:
        template: ac.sch
        variables: [fc_mhz, q]
