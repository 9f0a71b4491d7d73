# CACE datasheet of tgate_m (CACE 2.13, format 5.2): the spec's sampling switch, sg13_lv n+p 32 um
# (4 units x 2 fingers x 4 um, L 0.13 um) with half-size dummy switches on IN and OUT.
# Same bench as cells/tgate/bench/run_bench.tcl (settle, ped), as a CACE template
# (xschem/tb_tgate_m.sch). Limits: the primitive's, bench/tgate.limits: settle <= 22 mV,
# |ped| <= 4 mV; under mismatch (Monte Carlo, 20 seeds) |ped_mc| <= 8 mV (measured to -5 mV: the
# main/dummy charge balance is itself mismatched). The converter's settling requirement (6.25 mV, docs/spec.md) is checked and
# reported by `make tgate` (SPEC lines; tgate_m misses it, see docs/tgate.md).
# Corners: MOS tt/ss/ff x -40/27/85 C x VDDL 1.08/1.2/1.32 V (a superset of the `ci` set).
name: tgate_m
description: sg13_lv transmission gate with half-size dummy switches (sampling switch, 32 um)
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
    description: Signal input
    type: signal
    direction: input
  OUT:
    display: OUT
    description: Hold node side
    type: signal
    direction: output
  CLK:
    display: CLK
    description: Track when high (nmos gate, pmos dummies)
    type: signal
    direction: input
  CLKB:
    display: CLKB
    description: Complement of CLK (pmos gate, nmos dummies)
    type: signal
    direction: input
  VDD:
    display: VDD
    description: VDDL, nwell and p ring
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  VSS:
    display: VSS
    description: Ground, n ring
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: VDDL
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
    display: Settling and pedestal over corners
    description: 150 fF hold, 200 ps track window, 0.4 V step; pedestal at IN = 1.0 V
    spec:
      settle:
        display: Settling error
        description: at the end of the track window
        unit: V
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 0.022
      ped:
        display: Pedestal
        description: hold value minus the input, IN = 1.0 V
        unit: V
        minimum:
          value: -0.004
        typical:
          value: any
        maximum:
          value: 0.004
    tool:
      ngspice:
        template: tb_tgate_m.sch
        format: ascii
        suffix: .data
        variables: [settle, ped]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.08, 1.2, 1.32]

  montecarlo:
    display: Monte Carlo (mismatch), 20 seeded runs
    description: Same bench, mos_tt_mismatch, seeds 1..20, 27 C, 1.2 V
    spec:
      settle_mc:
        display: Settling error MC
        unit: V
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 0.022
      ped_mc:
        display: Pedestal MC
        unit: V
        minimum:
          value: -0.008
        typical:
          value: any
        maximum:
          value: 0.008
    tool:
      ngspice:
        template: tb_tgate_m.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [settle_mc, ped_mc]
    conditions:
      corner:
        typical: mos_tt_mismatch
      temperature:
        typical: 27
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]
