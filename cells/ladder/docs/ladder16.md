# ladder16

- Description: rppd reference ladder, 16 segments of 2 strips 2.0 x 1.4 um, pattern DABCEFGHIJKLMNOPQQPONMLKJIHGFECBAD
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
  + Description: Tap 8
  + Type: signal
  + Direction: inout
- T9
  + Display: T9
  + Description: Tap 9
  + Type: signal
  + Direction: inout
- T10
  + Display: T10
  + Description: Tap 10
  + Type: signal
  + Direction: inout
- T11
  + Display: T11
  + Description: Tap 11
  + Type: signal
  + Direction: inout
- T12
  + Display: T12
  + Description: Tap 12
  + Type: signal
  + Direction: inout
- T13
  + Display: T13
  + Description: Tap 13
  + Type: signal
  + Direction: inout
- T14
  + Display: T14
  + Description: Tap 14
  + Type: signal
  + Direction: inout
- T15
  + Display: T15
  + Description: Tap 15
  + Type: signal
  + Direction: inout
- T16
  + Display: T16
  + Description: Top bias end (tap 16)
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

![Symbol of ladder16](ladder16_symbol.svg)

## Schematic

![Schematic of ladder16](ladder16_schematic.svg)
