name: log_lowpass
description: a condition that no bench line carries
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: ../..
default_conditions:
  corner:
    enumerate: [tt]
parameters:
  fc_q:
    tool:
      ngspice:
        template: ac.sch
        variables: [fc_mhz, q]
    conditions:
      load:
        enumerate: [1, 2]
