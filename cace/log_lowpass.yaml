name: log_lowpass
description: Balanced log-domain low-pass section, fc = I_B/(2 pi V_T C), 20 MHz at I_B = 8.6 uA, Q = 1.11
PDK: ihp-sg13g2
cace_format: 5.2

# Paths from the repository root, and all that CACE writes goes to build/cace. cace/template.py makes
# the templates from bench/*.sch. No layout path is given, so CACE extracts nothing.
paths:
  root: ..
  schematic: schematic
  netlist: build/cace/netlist
  templates: build/cace/templates
  runs: build/cace/runs
  documentation: build/cace/documentation

pins:
  VDD:
    description: supply, 1.50 V to 1.65 V
    type: power
    direction: inout
  VSS:
    description: ground and substrate
    type: ground
    direction: inout
  ITUNE:
    description: tuning reference drawn out of the pin, 8.6 uA PTAT at 27 C nominal; I_B equals it
    type: analog
    direction: input
  INP:
    description: signal current input, positive side
    type: analog
    direction: input
  INN:
    description: signal current input, negative side
    type: analog
    direction: input
  OUTP:
    description: output collector current, positive side
    type: analog
    direction: output
  OUTN:
    description: output collector current, negative side
    type: analog
    direction: output

# The corners of the specification; each names a kit corner file written by cace/template.py
default_conditions:
  corner:
    display: Corner
    enumerate: [tt, slow_cold, fast_hot]
  tune:
    display: I_TUNE over its nominal
    typical: 1

# Limits of "any" only: signoff judges the specification's rows, and CACE reports the range
parameters:
  fc_q:
    display: fc and Q over the tuning range
    description: ac bench at every tuning setting from 0.2 to 1.25 times the nominal I_TUNE
    spec:
      fc_mhz:
        display: fc (MHz)
        minimum: {value: any}
        maximum: {value: any}
      q:
        display: Q
        minimum: {value: any}
        maximum: {value: any}
      dc_gain_db:
        display: DC gain (dB)
        minimum: {value: any}
        maximum: {value: any}
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [fc_mhz, q, dc_gain_db, f3db_mhz]
    conditions:
      tune:
        enumerate: [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.25]

  thd:
    display: THD over the input amplitude
    description: thd bench at fc/3 and nominal I_TUNE, input peak from 0.1 to 0.9 I_B per pin
    spec:
      thd_dbc:
        display: THD (dBc)
        minimum: {value: any}
        maximum: {value: any}
    tool:
      ngspice:
        template: thd.sch
        format: ascii
        suffix: .data
        variables: [thd_dbc]
    conditions:
      amplitude:
        display: input peak per pin over I_B
        enumerate: [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
