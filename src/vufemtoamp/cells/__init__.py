"""Circuit cells shared by blocks: logic gates, the two-stage OTA, the clocked comparator
with its SR latch, the non-overlapping clock generator and the gate-shifted mirror.

A cell is a function that returns device lines (flat, names prefixed by the caller), so a
block that uses it keeps one flat netlist for layout and LVS, and a second block (the
incremental modulator, the filter) reuses the same cell instead of a copy.
"""
