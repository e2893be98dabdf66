# ----------------------------------------------------------------------------
# latch_up.drc    LU.b distance from N+ to a substrate tie, in KLayout
# ----------------------------------------------------------------------------
#
#   klayout -b -r latch_up.drc -rd input=GDS [-rd cell=CELL] [-rd report=FILE]
#
# N+ is Activ without pSD or nSD block, as in the kit's deck, because
# Magic writes no nSD. A substrate tie is Activ with pSD outside NWell,
# not under GatPoly, with a contact on it. The farthest N+ is found by
# halving: the ties are grown by a 256-sided polygon inside the circle,
# so a distance is never read short, and at most 0.002 um long at 25 um.

LIMIT = 20.0
SIDES = 256

$name = $cell || File.basename($input.to_s, ".gds")

def conclude(line, code)
  puts line
  exit code
end

# Input
($input && File.file?($input)) or
  conclude("check latch_up #{$name}: fail (no input '#{$input}')", 2)
begin
  $cell ? source($input, $cell) : source($input)
rescue => error
  conclude("check latch_up #{$name}: fail (input #{$input} cannot be read: #{error.message.lines.first.strip})", 2)
end

# Layers
activ     = input(1, 0)
gatpoly   = input(5, 0)
cont      = input(6, 0)
nsd_block = input(7, 21)
psd       = input(14, 0)
nwell     = input(31, 0)

nplus = activ.not(psd).not(nsd_block).not(nwell).data
ties  = activ.and(psd).not(nwell).not(gatpoly).interacting(cont).data
unit  = source.layout.dbu

def disk(radius)
  points = (0...SIDES).map do |index|
    angle = 2 * Math::PI * index / SIDES
    RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
  end
  RBA::Polygon.new(points)
end

# N+ beyond RADIUS (dbu) of every tie
def beyond(nplus, ties, radius)
  radius <= 0 ? nplus : nplus - ties.minkowski_sum(disk(radius))
end

def place(box, unit)
  format("(%.2f, %.2f)", box.center.x * unit, box.center.y * unit)
end

nplus.is_empty? and
  conclude("check latch_up #{$name}: pass (no N+ outside an n-well)", 0)
ties.is_empty? and
  conclude("check latch_up #{$name}: fail (no substrate tie, N+ at #{place(nplus.bbox, unit)})", 1)

# Farthest N+, by halving between lo (some N+ beyond) and hi (none)
lo = 0
extent = (nplus + ties).bbox
hi = 2 * (extent.width + extent.height)
while hi - lo > 1
  middle = (lo + hi) / 2
  if beyond(nplus, ties, middle).is_empty?
    hi = middle
  else
    lo = middle
  end
end
farthest = hi * unit
remaining = beyond(nplus, ties, lo)

limit = (LIMIT / unit).round
over = beyond(nplus, ties, limit)
if $report
  database = RBA::ReportDatabase.new("latch_up #{$name}")
  database.top_cell_name = $name
  top = database.create_cell($name)
  category = database.create_category("LU.b")
  category.description = "N+ outside an n-well farther than #{LIMIT} um from a substrate tie"
  database.create_items(top.rdb_id, category.rdb_id, RBA::CplxTrans.new(unit), over)
  database.save($report)
end

if over.is_empty?
  conclude(format("check latch_up #{$name}: pass (farthest N+ at %.2f um)", farthest), 0)
end
conclude(format("check latch_up #{$name}: fail (farthest N+ at %.2f um, over %g um, at %s)",
  farthest, LIMIT, place(remaining.bbox, unit)), 1)
