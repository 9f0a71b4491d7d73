# tgate_m

- Description: sg13_lv transmission gate with half-size dummy switches (sampling switch, 32 um)
- Commit: none
- PDK: ihp-sg13g2

## Authorship

- Designer: matchgrid
- Company: matchgrid
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- IN
  + Display: IN
  + Description: Signal input
  + Type: signal
  + Direction: input
- OUT
  + Display: OUT
  + Description: Hold node side
  + Type: signal
  + Direction: output
- CLK
  + Display: CLK
  + Description: Track when high (nmos gate, pmos dummies)
  + Type: signal
  + Direction: input
- CLKB
  + Display: CLKB
  + Description: Complement of CLK (pmos gate, nmos dummies)
  + Type: signal
  + Direction: input
- VDD
  + Display: VDD
  + Description: VDDL, nwell and p ring
  + Type: power
  + Direction: inout
  + Vmin: 1.08
  + Vmax: 1.32
- VSS
  + Display: VSS
  + Description: Ground, n ring
  + Type: ground
  + Direction: inout

## Default Conditions

- vdd
  + Display: VDDL
  + Unit: V
  + Typical: 1.2
- corner
  + Display: Corner
  + Description: MOS process corner (lib section of cornerMOSlv.lib)
  + Typical: mos_tt
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
- iterations
  + Display: Seed
  + Description: Monte Carlo seed (0 outside Monte Carlo)
  + Typical: 0

## Symbol

![Symbol of tgate_m](tgate_m_symbol.svg)

## Schematic

![Schematic of tgate_m](tgate_m_schematic.svg)
