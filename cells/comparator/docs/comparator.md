# comparator

- Description: Flash comparator slice - npn13G2 quad-input preamp (VDDH), CMOS latch (VDDH) and NOR output latch (VDDL)
- Commit: none
- PDK: ihp-sg13g2

## Authorship

- Designer: matchgrid
- Company: matchgrid
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- VDDH
  + Display: VDDH
  + Description: High supply 1.5 V +-5 % (preamp, latch)
  + Type: power
  + Direction: inout
- VDDL
  + Display: VDDL
  + Description: Low supply 1.2 V +-10 % (output latch)
  + Type: power
  + Direction: inout
- VSS
  + Display: VSS
  + Description: Ground, substrate, guard rings
  + Type: ground
  + Direction: inout
- INP
  + Display: INP
  + Description: Positive input (sample-and-hold node)
  + Type: signal
  + Direction: input
- INN
  + Display: INN
  + Description: Negative input
  + Type: signal
  + Direction: input
- REFP
  + Display: REFP
  + Description: Positive reference (ladder tap)
  + Type: signal
  + Direction: input
- REFN
  + Display: REFN
  + Description: Negative reference (ladder tap)
  + Type: signal
  + Direction: input
- CKH
  + Display: CKH
  + Description: Latch clock 0..VDDH, high = evaluate
  + Type: signal
  + Direction: input
- IBIAS
  + Display: IBIAS
  + Description: Bias current input, 25 uA into the tail mirror diode
  + Type: signal
  + Direction: input
- OUT
  + Display: OUT
  + Description: 1 when INP-INN > REFP-REFN (VDDL logic)
  + Type: signal
  + Direction: output
- OUTB
  + Display: OUTB
  + Description: Complement of OUT
  + Type: signal
  + Direction: output
- E1
  + Display: E1
  + Description: Emitter node of input pair 1 (test point; a port for the npn13G2 DRC recognition)
  + Type: signal
  + Direction: inout
- E2
  + Display: E2
  + Description: Emitter node of input pair 2 (test point)
  + Type: signal
  + Direction: inout

## Default Conditions

- mos
  + Display: MOS corner
  + Description: cornerMOSlv.lib section
  + Typical: mos_tt
- hbt
  + Display: HBT corner
  + Description: cornerHBT.lib section
  + Typical: hbt_typ
- res
  + Display: RES corner
  + Description: cornerRES.lib section
  + Typical: res_typ
- temperature
  + Display: Temperature
  + Description: Ambient temperature
  + Unit: °C
  + Typical: 27
- vddh
  + Display: VDDH
  + Description: High supply
  + Unit: V
  + Typical: 1.5
- vddl
  + Display: VDDL
  + Description: Low supply
  + Unit: V
  + Typical: 1.2
- mode
  + Display: Mode
  + Description: 0 corner measurements, 1 Monte Carlo offset only
  + Typical: 0
- iterations
  + Display: Seed
  + Description: Monte Carlo seed (1 outside Monte Carlo)
  + Typical: 1

## Symbol

![Symbol of comparator](comparator_symbol.svg)

## Schematic

![Schematic of comparator](comparator_schematic.svg)

## Layout

![Layout of comparator with white background](comparator_w.png)
![Layout of comparator with black background](comparator_b.png)
