# ----------------------------------------------------------------------------
# latch_up.drc    LU.b distance from N+ to a substrate tie, in KLayout
# ----------------------------------------------------------------------------
#
#   klayout -b -r latch_up.drc -rd input=GDS [-rd cell=CELL] [-rd report=FILE]
#
# Exit 0 on a pass, 1 on a rule violation and 2 when the check cannot run
# (input missing or unreadable, no such cell, a bad option, a cell without
# a device). Every outcome prints one line "check latch_up CELL: ...".
#
# N+ is Activ without pSD or nSD block, as in the kit's deck, because
# Magic writes no nSD. A substrate tie is Activ with pSD outside NWell,
# not under GatPoly, with a contact inside it. A contact that only touches
# or overlaps its edge makes no tie. The farthest N+ is found by
# halving: the ties are grown by a 256-sided polygon inside the circle,
# so a distance is never read short, and at most 0.002 um long at 25 um.

LIMIT = 20.0
SIDES = 256

$name = $cell || File.basename($input.to_s, ".gds")

def conclude(line, code)
  puts line
  exit code
end

def refuse(reason)
  conclude("check latch_up #{$name}: error, #{reason}", 2)
end

# Saving a report into a missing folder raises after the check, and no
# result line would be printed, so the folder is checked first
target = $report && File.expand_path($report)
target && !File.directory?(File.dirname(target)) and
  refuse("report folder of #{target} is missing")

# Input
($input && File.file?($input)) or
  refuse("no input '#{$input}'")
layout = RBA::Layout.new
begin
  layout.read($input)
rescue => error
  refuse("input #{$input} cannot be read: #{error.message.lines.first.strip}")
end
tops = layout.top_cells
chosen = $cell ? layout.cell($cell) : (tops.size == 1 ? tops[0] : nil)
chosen or refuse($cell ? "no cell #{$cell} in #{$input}" :
                 tops.empty? ? "no cell in #{$input}" : "#{tops.size} top cells in #{$input}, give one with -rd cell=")
source(chosen)

# Layers
activ     = input(1, 0)
gatpoly   = input(5, 0)
cont      = input(6, 0)
nsd_block = input(7, 21)
psd       = input(14, 0)
nwell     = input(31, 0)
mim       = input(36, 0)
polyres   = input(128, 0)

# Nothing to check where no device is drawn
(activ.and(gatpoly) + polyres + mim).is_empty? and
  refuse("no MOS gate, rppd body or MIM plate in the cell")

nplus = activ.not(psd).not(nsd_block).not(nwell).data
tap   = activ.and(psd).not(nwell).not(gatpoly)
ties  = tap.interacting(cont.inside(tap)).data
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
if target
  database = RBA::ReportDatabase.new("latch_up #{$name}")
  database.top_cell_name = $name
  top = database.create_cell($name)
  category = database.create_category("LU.b")
  category.description = "N+ outside an n-well farther than #{LIMIT} um from a substrate tie"
  database.create_items(top.rdb_id, category.rdb_id, RBA::CplxTrans.new(unit), over)
  database.save(target)
end

if over.is_empty?
  conclude(format("check latch_up #{$name}: pass (farthest N+ at %.2f um)", farthest), 0)
end
conclude(format("check latch_up #{$name}: fail (farthest N+ at %.2f um, over %g um, at %s)",
  farthest, LIMIT, place(remaining.bbox, unit)), 1)
