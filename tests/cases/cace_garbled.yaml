name: log_lowpass
parameters:
  fc_q:
    tool: {ngspice: [template: ac.sch
