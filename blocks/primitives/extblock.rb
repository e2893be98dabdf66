# ----------------------------------------------------------------------------
# extblock.rb    EXTBlock over every rppd body of a GDS, in KLayout
# ----------------------------------------------------------------------------
#
# Magic writes rppd without EXTBlock (111/0), and without it neither the
# kit's decks nor Magic's GDS reader see a resistor. The block is drawn as
# Magic's own output rule meant it: the poly of each body grown by 0.18 um
# (Rppd.d), with gaps under 0.31 um closed (EXTB.b).
#
#   klayout -b -r extblock.rb -rd gds=FILE

gds = $gds or raise "extblock.rb: no gds given (-rd gds=FILE)"
layout = RBA::Layout.new
layout.read(gds)
top = layout.top_cell or raise "extblock.rb: #{gds} has no single top cell"

def um(layout, value)
  (value / layout.dbu).round
end

poly_layer = layout.layer(5, 0)
body_layer = layout.layer(128, 0)
block_layer = layout.layer(111, 0)

# Block in the cell of each body, because Magic reads a GDS cell by cell
# and finds a resistor only where body and block share a cell
found = false
layout.each_cell do |cell|
  body = RBA::Region.new(cell.shapes(body_layer))
  next if body.is_empty?
  found = true
  poly = RBA::Region.new(cell.shapes(poly_layer)) + body
  block = poly.merged.interacting(body).sized(um(layout, 0.18))
  block += RBA::Region.new(cell.shapes(block_layer))
  block.merge
  cell.shapes(block_layer).clear
  cell.shapes(block_layer).insert(block)
end
exit 0 unless found

# Gaps between the blocks of neighbouring cells, closed in the top cell
close = um(layout, 0.155)
flat = RBA::Region.new(top.begin_shapes_rec(block_layer))
top.shapes(block_layer).insert(flat.sized(close).sized(-close) - flat)
layout.write(gds)
