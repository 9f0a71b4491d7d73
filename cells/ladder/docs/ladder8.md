# ladder8

- Description: rppd reference ladder, 8 segments of 4 strips 1.0 x 2.0 um, pattern DABCEFGHIIHGFECBAABCEFGHIIHGFECBAD
- Commit: none
- PDK: ihp-sg13g2

## Authorship

- Designer: matchgrid
- Company: matchgrid
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- T0
  + Display: T0
  + Description: Bottom bias end (tap 0)
  + Type: signal
  + Direction: inout
- T1
  + Display: T1
  + Description: Tap 1
  + Type: signal
  + Direction: inout
- T2
  + Display: T2
  + Description: Tap 2
  + Type: signal
  + Direction: inout
- T3
  + Display: T3
  + Description: Tap 3
  + Type: signal
  + Direction: inout
- T4
  + Display: T4
  + Description: Tap 4
  + Type: signal
  + Direction: inout
- T5
  + Display: T5
  + Description: Tap 5
  + Type: signal
  + Direction: inout
- T6
  + Display: T6
  + Description: Tap 6
  + Type: signal
  + Direction: inout
- T7
  + Display: T7
  + Description: Tap 7
  + Type: signal
  + Direction: inout
- T8
  + Display: T8
  + Description: Top bias end (tap 8)
  + Type: signal
  + Direction: inout
- VSS
  + Display: VSS
  + Description: Substrate, guard ring, dummy ends
  + Type: ground
  + Direction: inout

## Default Conditions

- rcorner
  + Display: Res corner
  + Description: cornerRES.lib section
  + Typical: res_typ
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
- iterations
  + Display: Seed
  + Description: Monte Carlo seed (0 outside Monte Carlo)
  + Typical: 0

## Symbol

![Symbol of ladder8](ladder8_symbol.svg)

## Schematic

![Schematic of ladder8](ladder8_schematic.svg)
