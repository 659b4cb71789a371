# CACE datasheet of the bandgap on the xschem testbenches that signoff runs.
# CACE drives the rows whose figure a testbench prints by itself. The rows
# that need our own scripts (the box tempco over re-solved points, the
# spread over signoff's seeds, the noise on the plain-resistor copy, the
# 1 % settling search, the loop by double injection and the dip) are driven
# by signoff run signoff/bandgap.toml, and make datasheet puts both into one
# summary. The tempco and settling parameters below give the curves only.
name: bandgap
description: Low-noise 1.8 V bandgap reference, VREF filtered by RF and CF
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: xschem
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  VDD:
    description: Supply, 1.8 V
    type: power
    direction: inout
  VSS:
    description: Ground
    type: ground
    direction: inout
  VREF:
    description: Reference output through RF, for gate loads
    type: signal
    direction: output
  VCORE:
    description: Core output before the filter
    type: signal
    direction: output

# corner names the specification's corner, whose process, resistor and
# capacitor corners build/cace/corners/CORNER.spice holds
default_conditions:
  vdd:
    display: VDD
    unit: V
    typical: 1.8
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27

parameters:
  current:
    display: Supply current
    description: total supply current once started
    spec:
      idd:
        display: Supply current
        unit: uA
        maximum:
          value: 30
    tool:
      ngspice:
        template: tb_op.sch
        variables: [idd, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  ibranch:
    display: Branch current
    description: PTAT branch current at the operating point, at least a third of the nominal 3.03 uA
    spec:
      ibranch:
        display: Branch current
        unit: uA
        minimum:
          value: 1.01
    tool:
      ngspice:
        template: tb_op.sch
        variables: [null, ibranch, vref]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  psrr:
    display: PSRR at 1 kHz
    description: rejection of a small signal on VDD at 1 kHz
    spec:
      psrr:
        display: PSRR at VREF
        unit: dB
        minimum:
          value: 50
      psrr_vcore:
        display: PSRR at VCORE
        unit: dB
        minimum:
          value: any
    tool:
      ngspice:
        template: tb_ac.sch
        variables: [psrr, psrr_vcore]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  tempco:
    display: VREF over temperature
    description: VREF from -40 to 125 C in 1 C steps; the box tempco, at most 50 ppm/C, is the plain script's
    spec:
      vref:
        display: VREF
        unit: V
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_tempsweep.sch
        variables: [sweep_temperature, vref, vcore, null]
    variables:
      sweep_temperature:
        display: Temperature
        unit: °C
      vref:
        display: VREF
        unit: V
    plot:
      vref_temperature:
        type: xyplot
        xaxis: sweep_temperature
        yaxis: vref
        limits: false
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]

  settling:
    display: Start-up
    description: VDD from 0 to 1.8 V in 1 us at the slowest (ss, 125 C) and fastest (ff, -40 C) corners; the 1 % settling time, at most 50 us, is the plain script's
    spec:
      vref:
        display: VREF
        unit: V
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_startup.sch
        variables: [time, vref, vdd, vcore]
    variables:
      time:
        display: Time
        unit: s
      vref:
        display: VREF
        unit: V
      vdd:
        display: VDD
        unit: V
    plot:
      startup:
        type: xyplot
        xaxis: time
        yaxis: [vref, vdd]
        limits: false
    conditions:
      corner:
        enumerate: [ss, ff]
      temperature:
        enumerate: [-40, 125]
      ramp_us:
        enumerate: [1]
