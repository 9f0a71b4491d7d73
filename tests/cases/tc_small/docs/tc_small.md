# tc_small

- Description: Common-source test cell (nmos + rppd load + MIM cap) of the matchgrid sign-off flow
- Commit: none
- PDK: ihp-sg13g2

## Authorship

- Designer: matchgrid
- Company: matchgrid
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- VDD
  + Display: VDD
  + Description: Positive supply
  + Type: power
  + Direction: inout
  + Vmin: 1.08
  + Vmax: 1.32
- IN
  + Display: IN
  + Description: Gate input
  + Type: signal
  + Direction: input
- OUT
  + Display: OUT
  + Description: Drain output (rppd load, MIM cap to VSS)
  + Type: signal
  + Direction: output
- VSS
  + Display: VSS
  + Description: Ground and substrate
  + Type: ground
  + Direction: inout

## Default Conditions

- vdd
  + Display: Vdd
  + Description: Supply voltage
  + Unit: V
  + Typical: 1.2
- vin
  + Display: Vin
  + Description: DC bias of IN
  + Unit: V
  + Typical: 0.85
- corner
  + Display: Corner
  + Description: MOS process corner (lib section of cornerMOSlv.lib)
  + Typical: mos_tt
- rcorner
  + Display: Res corner
  + Description: Resistor lib section
  + Typical: res_typ
- ccorner
  + Display: Cap corner
  + Description: MIM cap lib section
  + Typical: cap_typ
- temperature
  + Display: Temperature
  + Description: Ambient temperature
  + Unit: °C
  + Typical: 27
- iterations
  + Display: Seed
  + Description: Monte Carlo seed (0 outside Monte Carlo)
  + Typical: 0

## Symbol

![Symbol of tc_small](tc_small_symbol.svg)

## Schematic

![Schematic of tc_small](tc_small_schematic.svg)
