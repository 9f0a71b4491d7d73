# cap11

- Description: cap_cmim unit array 2 x 2 of 4.0 x 4.0 um, ratio 1 1, dummy ring, pattern DDDD/DABD/DBAD/DDDD
- Commit: none
- PDK: ihp-sg13g2

## Authorship

- Designer: matchgrid
- Company: matchgrid
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- P1
  + Display: P1
  + Description: Top plate of capacitor 1 (ratio 1)
  + Type: signal
  + Direction: inout
- P2
  + Display: P2
  + Description: Top plate of capacitor 2 (ratio 1)
  + Type: signal
  + Direction: inout
- BOT
  + Display: BOT
  + Description: Common bottom plate (Metal5)
  + Type: signal
  + Direction: inout
- VSS
  + Display: VSS
  + Description: Ring, shield, dummy top plates
  + Type: ground
  + Direction: inout

## Default Conditions

- ccorner
  + Display: Cap corner
  + Description: cornerCAP.lib section
  + Typical: cap_typ
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
- iterations
  + Display: Seed
  + Description: Monte Carlo seed (0 outside Monte Carlo)
  + Typical: 0

## Symbol

![Symbol of cap11](cap11_symbol.svg)

## Schematic

![Schematic of cap11](cap11_schematic.svg)
