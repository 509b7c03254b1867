# Crossing of filter B near both ends of its window

## 1. Failure

With filter B centred like A (46.5° at tt) its crossing reached 71.7° at ss and 31.0° at ff in an earlier sizing, outside the 30° to 70° window at ss (frontend bench, schematic).

## 2. Cause

The corners combine the resistor and capacitor process extremes with the temperature extremes, and res_generic_po has the larger temperature coefficient. The spread of B's crossing across ss and ff is about 40°, the whole window.

## 3. Fix

B's resistor was shortened so that the crossing sits at 46.5° at tt. The bench then gives 69.8° at ss and 30.1° at ff (frontend bench, schematic). Both ends are inside the window by less than 0.2°, so any later change to the filter, the rails or the drivers must be checked against it.
