# ----------------------------------------------------------------------------
# plate.rb    Adds a MIM plate to one cell of a GDS
# ----------------------------------------------------------------------------
#
#   klayout -b -r plate.rb -rd gds=GDS -rd cell=CELL -rd box="X0 Y0 X1 Y1"

gds = $gds or raise "plate.rb: no GDS given (-rd gds=GDS)"
layout = RBA::Layout.new
layout.read(gds)
cell = layout.cell($cell.to_s) or raise "plate.rb: no cell '#{$cell}' in #{gds}"
x0, y0, x1, y1 = $box.to_s.split.map(&:to_f)
cell.shapes(layout.layer(36, 0)).insert(RBA::DBox.new(x0, y0, x1, y1))
layout.write(gds)
