# mirror_n12

- Description: sg13_lv nmos current mirror 1:2 with dummies, common centroid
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
  + Description: Reference input (drain = gate of the reference)
  + Type: signal
  + Direction: input
- OUT1
  + Display: OUT1
  + Description: Output, 2 x the reference current
  + Type: signal
  + Direction: output
- VSS
  + Display: VSS
  + Description: Sources, body, guard ring
  + Type: ground
  + Direction: inout

## Default Conditions

- vdd
  + Display: VDDL
  + Description: Supply of the reference current source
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

![Symbol of mirror_n12](mirror_n12_symbol.svg)

## Schematic

![Schematic of mirror_n12](mirror_n12_schematic.svg)
