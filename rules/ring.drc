# ----------------------------------------------------------------------------
# ring.drc    Guard ring closure and contacts, in KLayout
# ----------------------------------------------------------------------------
#
#   klayout -b -r ring.drc -rd input=GDS [-rd cell=CELL] [-rd report=FILE]
#           [-rd contacts=2]
#
# Exit 0 on a pass, 1 on a rule violation and 2 when the check cannot run
# (input missing or unreadable, no such cell, a bad option, a cell without
# a device). Every outcome prints one line "check ring CELL: ...".
#
# A substrate tap is Activ with pSD outside NWell, an n-well tap is Activ
# without pSD (or nSD block) inside NWell, neither under GatPoly. A tap
# polygon with a hole is a ring. One without a hole is an open ring when
# its extent reaches over a device, and a plain tie when it does not.
# Every edge of the hole is a side, so an L-shaped ring has six. A contact
# counts on the side nearest to it, and one as near to two sides (in an
# outer corner) on the south or north side, as the rings are drawn.

# Options
$name = $cell || File.basename($input.to_s, ".gds")

def conclude(line, code)
  puts line
  exit code
end

def refuse(reason)
  conclude("check ring #{$name}: error, #{reason}", 2)
end

least = ($contacts || "2").to_s
least =~ /\A\d+\z/ && least.to_i >= 1 or
  refuse("contacts must be a whole number of 1 or more, not '#{least}'")
least = least.to_i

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
metal1    = input(8, 0)
psd       = input(14, 0)
nwell     = input(31, 0)
mim       = input(36, 0)
polyres   = input(128, 0)

substrate_tap = activ.and(psd).not(nwell).not(gatpoly)
well_tap      = activ.not(psd).not(nsd_block).and(nwell).not(gatpoly)
devices       = (activ.and(gatpoly) + polyres + mim).merged

# Nothing to check where no device is drawn
devices.is_empty? and refuse("no MOS gate, rppd body or MIM plate in the cell")

unit = source.layout.dbu

def place(box, unit)
  format("(%.2f, %.2f)", box.left * unit, box.bottom * unit)
end

# Sides of a hole
COMPASS = %w[east north-east north north-west west south-west south south-east]
ORDER   = %w[south north west east south-west south-east north-west north-east]

# One side per edge of the hole, named after the direction in which the
# ring lies beyond it, and by its place where several face one way
def hole_sides(polygon, unit)
  points = []
  polygon.each_point_hole(0) { |point| points << point }
  turn = 0
  points.each_with_index do |point, index|
    following = points[(index + 1) % points.size]
    turn += point.x * following.y - following.x * point.y
  end

  sides = points.each_with_index.map do |from, index|
    to = points[(index + 1) % points.size]
    dx, dy = to.x - from.x, to.y - from.y
    normal_x, normal_y = turn > 0 ? [dy, -dx] : [-dy, dx]
    direction = COMPASS[(Math.atan2(normal_y, normal_x) / (Math::PI / 4)).round % 8]
    low, high = [from, to].minmax_by { |point| dy == 0 ? point.x : point.y }
    where, span = if dy == 0
                    [format("y %.2f um", from.y * unit), format("from x %.2f to %.2f um", low.x * unit, high.x * unit)]
                  elsif dx == 0
                    [format("x %.2f um", from.x * unit), format("from y %.2f to %.2f um", low.y * unit, high.y * unit)]
                  else
                    [format("(%.2f, %.2f)", (from.x + to.x) * unit / 2, (from.y + to.y) * unit / 2), nil]
                  end
    { from: from, to: to, direction: direction, where: where, span: span,
      rank: dy == 0 ? 0 : (dx == 0 ? 1 : 2),
      key: [ORDER.index(direction), dy == 0 ? from.y : from.x, dy == 0 ? low.x : low.y], count: 0 }
  end

  facing = sides.map { |side| side[:direction] }.tally
  placed = sides.map { |side| [side[:direction], side[:where]] }.tally
  sides.each do |side|
    if facing[side[:direction]] == 1
      side[:label] = side[:direction]
      side[:name] = "#{side[:direction]} side"
      next
    end
    where = side[:where]
    where += " #{side[:span]}" if side[:span] && placed[[side[:direction], side[:where]]] > 1
    side[:label] = "#{side[:direction]} at #{where}"
    side[:name] = "#{side[:direction]} side at #{where}"
  end
  sides.sort_by { |side| side[:key] }
end

# Squared distance from a point to a side, exact in dbu
def reach(point, side)
  from, to = side[:from], side[:to]
  dx, dy = to.x - from.x, to.y - from.y
  px, py = point.x - from.x, point.y - from.y
  along = px * dx + py * dy
  length = dx * dx + dy * dy
  if along <= 0
    px * px + py * py
  elsif along >= length
    (point.x - to.x)**2 + (point.y - to.y)**2
  else
    Rational((px * dy - py * dx)**2, length)
  end
end

# Rings
device_region = devices.data
metal_region  = metal1.data
cont_region   = cont.data
enclosed      = RBA::Region.new
problems      = []
markers       = Hash.new { |hash, key| hash[key] = RBA::Region.new }
rings         = 0
weakest       = nil

[["substrate", substrate_tap], ["n-well", well_tap]].each do |kind, tap|
  tap.merged.data.each do |polygon|
    at = place(polygon.bbox, unit)
    if polygon.holes == 0
      next if device_region.overlapping(RBA::Region.new(polygon.bbox)).is_empty?
      rings += 1
      problems << "open #{kind} ring at #{at}"
      markers["open ring"].insert(polygon)
      next
    end

    rings += 1
    polygon.holes.times do |index|
      hole = []
      polygon.each_point_hole(index) { |point| hole << point }
      enclosed.insert(RBA::Polygon.new(hole)) if kind == "substrate"
    end
    if polygon.holes > 1
      problems << "#{kind} ring at #{at} has #{polygon.holes} holes"
      markers["holes"].insert(polygon)
      next
    end

    # Metal1 over the whole loop
    area = RBA::Region.new(polygon)
    bare = area - metal_region
    unless bare.is_empty?
      problems << format("#{kind} ring at #{at} has %.4f um2 without Metal1", bare.area * unit * unit)
      markers["no metal1"].insert(bare)
    end

    # Contacts on each side
    sides = hole_sides(polygon, unit)
    cont_region.inside(area).each do |cut|
      centre = cut.bbox.center
      sides.min_by { |side| [reach(centre, side), side[:rank]] }[:count] += 1
    end
    sides.each do |side|
      count = side[:count]
      if weakest.nil? || count < weakest[0]
        weakest = [count, side[:label], kind]
      end
      if count < least
        problems << "#{side[:name]} of the #{kind} ring at #{at} has #{count} #{count == 1 ? "contact" : "contacts"}, under #{least}"
        markers["contacts"].insert(polygon)
      end
    end
  end
end

# Devices inside a closed substrate ring
if enclosed.is_empty?
  problems << "no closed substrate ring"
end
outside = device_region.not_inside(enclosed)
unless outside.is_empty?
  problems << "#{outside.count} #{outside.count == 1 ? "device" : "devices"} outside a closed substrate ring"
  markers["outside"].insert(outside)
end

# Result
if target
  database = RBA::ReportDatabase.new("ring #{$name}")
  database.top_cell_name = $name
  top = database.create_cell($name)
  scale = RBA::CplxTrans.new(unit)
  markers.each do |category, region|
    database.create_items(top.rdb_id, database.create_category(category).rdb_id, scale, region)
  end
  database.save(target)
end

figures = "#{rings} #{rings == 1 ? "ring" : "rings"}"
if weakest
  count, side, kind = weakest
  figures += ", least #{count} #{count == 1 ? "contact" : "contacts"} on a side, #{side} of the #{kind} ring"
elsif rings > 0
  figures += ", no single closed loop"
end
if problems.empty?
  conclude("check ring #{$name}: pass (#{figures})", 0)
end
conclude("check ring #{$name}: fail (#{figures}): #{problems.join(', ')}", 1)
