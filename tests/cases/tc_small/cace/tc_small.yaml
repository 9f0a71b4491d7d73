#--------------------------------------------------------------
# CACE datasheet of tc_small (matchgrid test cell), CACE 2.13, format 5.2
#--------------------------------------------------------------
# Circuit: common-source stage. M1 sg13_lv_nmos W/L = 2u/0.5u, load R1 rppd
# w=0.5u l=5u, C1 cap_cmim 6u x 6u on OUT. VDD = 1.2 V, IN biased at 0.85 V.
#
# Hand analysis (27 C, typical) behind the limits:
#  - R1 = 70e-6/W + 260 ohm/sq * L/(W+6n) = 140 + 2569 = 2.71 kohm (kit formula).
#  - C1 = 1.5 fF/um2 * 36 um2 + 0.04 fF/um * 24 um = 55 fF; plus Cdb+Cgd of M1
#    (a few fF) -> Cout ~ 58-60 fF.
#  - M1 at Vgs = 0.85 V (Vth ~ 0.5 V, Vov ~ 0.35 V): Id ~ 0.2 mA, so
#    OUT = 1.2 - 0.2 mA * 2.71 kohm ~ 0.66 V. M1 stays saturated while
#    OUT > Vgs - Vth ~ 0.35 V; OUT below 0.40 V (Id > 0.3 mA) or above
#    0.95 V (Id < 0.09 mA) means a wrong device, bias or load: limits 0.40 .. 0.95 V.
#  - idd = Id ~ 0.2 mA; limits 0.10 .. 0.35 mA (same reasoning as OUT).
#  - |Av| = gm * (R1 || ro); gm ~ 0.6 mS (short-channel, velocity-limited
#    at L = 0.5u), R1 || ro ~ 2.4 kohm -> |Av| ~ 1.5. Mobility falls with
#    temperature, so |Av| ~ 1.1 at 125 C and ~ 1.9 at -40 C: limits 0.9 .. 2.5 V/V.
#  - f-3dB = 1 / (2 pi (R1||ro) Cout) = 1 / (2 pi * 2.4k * 58f) ~ 1.14 GHz;
#    +-30 % for R/C spread and ro over corners: limits 0.8 .. 1.6 GHz.
#  - Monte Carlo (mismatch only, tt, 27 C): sigma(OUT) ~ sqrt((Av*3.9 mV)^2
#    + (Id*R*1 %)^2) ~ 8 mV, far inside the OUT limits; same limits apply.
# Corners: MOS tt/ss/ff x {-40, 27, 125} C (resistor and MIM at typical).
# Monte Carlo: 20 iterations, seed = iteration number (setseed N; reset in the
# bench), libs mos_tt_mismatch / res_typ_mismatch / cap_typ_mismatch.
#--------------------------------------------------------------
name: tc_small
description: Common-source test cell (nmos + rppd load + MIM cap) of the matchgrid sign-off flow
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
  VDD:
    display: VDD
    description: Positive supply
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  IN:
    display: IN
    description: Gate input
    type: signal
    direction: input
  OUT:
    display: OUT
    description: Drain output (rppd load, MIM cap to VSS)
    type: signal
    direction: output
  VSS:
    display: VSS
    description: Ground and substrate
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: Vdd
    description: Supply voltage
    unit: V
    typical: 1.2
  vin:
    display: Vin
    description: DC bias of IN
    unit: V
    typical: 0.85
  corner:
    display: Corner
    description: MOS process corner (lib section of cornerMOSlv.lib)
    typical: mos_tt
  rcorner:
    display: Res corner
    description: Resistor lib section
    typical: res_typ
  ccorner:
    display: Cap corner
    description: MIM cap lib section
    typical: cap_typ
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27
  iterations:
    display: Seed
    description: Monte Carlo seed (0 outside Monte Carlo)
    typical: 0

parameters:
  corners:
    display: Operating point and output pole over corners
    description: OP (OUT, supply current), |gain| at 1 kHz, -3 dB frequency; tt/ss/ff x -40/27/125 C
    spec:
      vout:
        display: V(OUT)
        description: DC output voltage at Vin = 0.85 V
        unit: V
        minimum:
          value: 0.40
        typical:
          value: any
        maximum:
          value: 0.95
      idd:
        display: Idd
        description: Supply current
        unit: uA
        minimum:
          value: 100
        typical:
          value: any
        maximum:
          value: 350
      gain:
        display: Gain
        description: Small-signal gain magnitude at 1 kHz
        unit: V/V
        minimum:
          value: 0.9
        typical:
          value: any
        maximum:
          value: 2.5
      f3db:
        display: f-3dB
        description: Output RC pole
        unit: GHz
        minimum:
          value: 0.8
        typical:
          value: any
        maximum:
          value: 1.6
    tool:
      ngspice:
        template: tb_tc_small.sch
        format: ascii
        suffix: .data
        variables: [vout, idd, gain, f3db]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        enumerate: [-40, 27, 125]

  montecarlo:
    display: Monte Carlo (mismatch), 20 seeded runs
    description: Same bench, mismatch libraries, seeds 1..20, tt, 27 C
    spec:
      vout_mc:
        display: V(OUT) MC
        description: DC output voltage, mismatch Monte Carlo
        unit: V
        minimum:
          value: 0.40
        typical:
          value: any
        maximum:
          value: 0.95
      idd_mc:
        display: Idd MC
        unit: uA
        minimum:
          value: 100
        typical:
          value: any
        maximum:
          value: 350
      gain_mc:
        display: Gain MC
        unit: V/V
        minimum:
          value: 0.9
        typical:
          value: any
        maximum:
          value: 2.5
      f3db_mc:
        display: f-3dB MC
        unit: GHz
        minimum:
          value: 0.8
        typical:
          value: any
        maximum:
          value: 1.6
    tool:
      ngspice:
        template: tb_tc_small.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [vout_mc, idd_mc, gain_mc, f3db_mc]
    conditions:
      corner:
        typical: mos_tt_mismatch
      rcorner:
        typical: res_typ_mismatch
      ccorner:
        typical: cap_typ_mismatch
      temperature:
        typical: 27
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]
