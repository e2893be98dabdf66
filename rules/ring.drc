# ----------------------------------------------------------------------------
# ring.drc    Guard ring closure and contacts, in KLayout
# ----------------------------------------------------------------------------
#
#   klayout -b -r ring.drc -rd input=GDS [-rd cell=CELL] [-rd report=FILE]
#           [-rd contacts=2]
#
# A substrate tap is Activ with pSD outside NWell, an n-well tap is Activ
# without pSD (or nSD block) inside NWell, neither under GatPoly. A tap
# polygon with a hole is a ring. One without a hole is an open ring when
# its extent reaches over a device, and a plain tie when it does not.
# Contacts count on the side of the hole they sit beside, with the corners
# on the south and north sides, as the rings are drawn.

# Options
$name = $cell || File.basename($input.to_s, ".gds")

def conclude(line, code)
  puts line
  exit code
end

least = ($contacts || "2").to_s
least =~ /\A\d+\z/ && least.to_i >= 1 or
  conclude("check ring #{$name}: fail (contacts must be a whole number of 1 or more, not '#{least}')", 2)
least = least.to_i

# Input
($input && File.file?($input)) or
  conclude("check ring #{$name}: fail (no input '#{$input}')", 2)
begin
  $cell ? source($input, $cell) : source($input)
rescue => error
  conclude("check ring #{$name}: fail (input #{$input} cannot be read: #{error.message.lines.first.strip})", 2)
end
$cell && source.layout.cell($cell).nil? and
  conclude("check ring #{$name}: fail (no cell #{$cell} in #{$input})", 2)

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

unit = source.layout.dbu

def place(box, unit)
  format("(%.2f, %.2f)", box.left * unit, box.bottom * unit)
end

def hole_box(polygon)
  box = RBA::Box.new
  polygon.each_point_hole(0) { |point| box += point }
  box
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
    inner = hole_box(polygon)
    counts = { "south" => 0, "north" => 0, "west" => 0, "east" => 0 }
    cont_region.inside(area).each do |cut|
      centre = cut.bbox.center
      side = if centre.y < inner.bottom then "south"
             elsif centre.y > inner.top then "north"
             elsif centre.x < inner.left then "west"
             else "east"
             end
      counts[side] += 1
    end
    counts.each do |side, count|
      if weakest.nil? || count < weakest[0]
        weakest = [count, side, kind]
      end
      if count < least
        problems << "#{side} side of the #{kind} ring at #{at} has #{count} #{count == 1 ? "contact" : "contacts"}, under #{least}"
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
if $report
  database = RBA::ReportDatabase.new("ring #{$name}")
  database.top_cell_name = $name
  top = database.create_cell($name)
  scale = RBA::CplxTrans.new(unit)
  markers.each do |category, region|
    database.create_items(top.rdb_id, database.create_category(category).rdb_id, scale, region)
  end
  database.save($report)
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
