Device probes lost on the extracted multiplier
==============================================

Once capmult was simulated from its extracted layout, the dc bench gave no value at any corner,
because it read branch currents and saturation margins from named devices inside the multiplier
(``@m.xdut.xref.xmult.xccii.xsrcx2...``) and the extraction renames every device. The bench was
split. dc keeps the output level and the supply current and runs on the extracted multiplier. The
branch currents and margins moved to benches/margins.sp, which signoff/margins.toml runs on the
schematic with the row branch_min.
