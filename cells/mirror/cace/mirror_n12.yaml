# CACE datasheet of mirror_n12 (CACE 2.13, format 5.2): nmos current mirror 1:2, unit 2 x 1.0/0.5 um,
# pattern DBABD, psub ring. The same bench as cells/mirror/bench/run_bench.tcl (err_op and err_mc),
# written as a CACE template (xschem/tb_mirror_n12.sch); limits as bench/mirror.limits:
#   err: |ratio error| at equal drain voltages <= 0.5 % (identical units: ~0 in the schematic);
#   err_mc: mismatch, each seeded run within +-15.6 % (4 x the 3.9 % sigma target).
# Corners: MOS tt/ss/ff x -40/27/85 C x VDDL 1.08/1.2/1.32 V (a superset of the spec's `ci` set).
name: mirror_n12
description: sg13_lv nmos current mirror 1:2 with dummies, common centroid
commit: none
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: matchgrid
  company: matchgrid
  creation_date: 2026-12-16
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  templates: xschem
  netlist: netlist
  documentation: docs

pins:
  IN:
    display: IN
    description: Reference input (drain = gate of the reference)
    type: signal
    direction: input
  OUT1:
    display: OUT1
    description: Output, 2 x the reference current
    type: signal
    direction: output
  VSS:
    display: VSS
    description: Sources, body, guard ring
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: VDDL
    description: Supply of the reference current source
    unit: V
    typical: 1.2
  corner:
    display: Corner
    description: MOS process corner (lib section of cornerMOSlv.lib)
    typical: mos_tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  iterations:
    display: Seed
    description: Monte Carlo seed (0 outside Monte Carlo)
    typical: 0

parameters:
  corners:
    display: Ratio error over corners
    description: OUT1 at V(IN), error of I(OUT1)/Iref against 2
    spec:
      err:
        display: Ratio error
        description: systematic, equal drain voltages
        unit: '%'
        minimum:
          value: -0.5
        typical:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: tb_mirror_n12.sch
        format: ascii
        suffix: .data
        variables: [err]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.08, 1.2, 1.32]

  montecarlo:
    display: Monte Carlo (mismatch), 20 seeded runs
    description: Same bench, mos_tt_mismatch, seeds 1..20, 27 C
    spec:
      err_mc:
        display: Ratio error MC
        unit: '%'
        minimum:
          value: -15.6
        typical:
          value: any
        maximum:
          value: 15.6
    tool:
      ngspice:
        template: tb_mirror_n12.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [err_mc]
    conditions:
      corner:
        typical: mos_tt_mismatch
      temperature:
        typical: 27
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]
