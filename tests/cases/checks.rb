# ----------------------------------------------------------------------------
# checks.rb    Small layouts for the ring and latch-up checks
# ----------------------------------------------------------------------------
#
#   klayout -b -r checks.rb -rd out=FOLDER
#
# Writes FOLDER/NAME.gds, one top cell NAME each. Sizes are in um.

out = $out or raise "checks.rb: no output folder given (-rd out=FOLDER)"
require "fileutils"
FileUtils.mkdir_p(out)

LAYERS = {
  activ:   [1, 0],
  gatpoly: [5, 0],
  cont:    [6, 0],
  metal1:  [8, 0],
  psd:     [14, 0],
  nwell:   [31, 0],
  mim:     [36, 0],
  polyres: [128, 0]
}

CUT = 0.16

class Case
  def initialize(name)
    @name = name
    @layout = RBA::Layout.new
    @layout.dbu = 0.001
    @top = @layout.create_cell(name)
  end

  def rect(layer, x0, y0, x1, y1)
    index = @layout.layer(*LAYERS.fetch(layer))
    @top.shapes(index).insert(RBA::DBox.new(x0, y0, x1, y1))
  end

  def cut(x, y)
    rect(:cont, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
  end

  # Evenly spread cuts on the centre line from A to B
  def cuts(count, a, b, line, along_x)
    count.times do |index|
      position = count == 1 ? (a + b) / 2.0 : a + index * (b - a) / (count - 1.0)
      along_x ? cut(position, line) : cut(line, position)
    end
  end

  # Tap loop around the box, drawn as the rings are: south and north across
  # the full width, west and east between them. A gap of one grid step cuts
  # the east side at half height, in the diffusion or in Metal1.
  def ring(box, width: 0.5, kind: :substrate, contacts: {}, gap: [], bridge: false)
    x0, y0, x1, y1 = box
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    middle = (y0 + y1) / 2.0
    sides = [[ox0, oy0, ox1, y0], [ox0, y1, ox1, oy1], [ox0, y0, x0, y1]]
    [:activ, :metal1].each do |layer|
      sides.each { |side| rect(layer, *side) }
      if gap.include?(layer)
        rect(layer, x1, y0, ox1, middle)
        rect(layer, x1, middle + 0.005, ox1, y1)
      else
        rect(layer, x1, y0, ox1, y1)
      end
      rect(layer, (x0 + x1) / 2.0 - width / 2, y0, (x0 + x1) / 2.0 + width / 2, y1) if bridge
    end
    if kind == :substrate
      grow = 0.03
      rect(:psd, ox0 - grow, oy0 - grow, ox1 + grow, y0 + grow)
      rect(:psd, ox0 - grow, y1 - grow, ox1 + grow, oy1 + grow)
      rect(:psd, ox0 - grow, y0 + grow, x0 + grow, y1 - grow)
      rect(:psd, x1 - grow, y0 + grow, ox1 + grow, y1 - grow)
      rect(:psd, (x0 + x1) / 2.0 - width / 2 - grow, y0, (x0 + x1) / 2.0 + width / 2 + grow, y1) if bridge
    else
      rect(:nwell, ox0 - 0.62, oy0 - 0.62, ox1 + 0.62, oy1 + 0.62)
    end

    counts = { south: 4, north: 4, west: 2, east: 2 }.merge(contacts)
    edge = 0.15
    cuts(counts[:south], ox0 + edge, ox1 - edge, oy0 + width / 2, true)
    cuts(counts[:north], ox0 + edge, ox1 - edge, y1 + width / 2, true)
    cuts(counts[:west], y0 + edge, y1 - edge, ox0 + width / 2, false)
    cuts(counts[:east], y0 + edge, y1 - edge, x1 + width / 2, false)
  end

  # NMOS finger centred at x, y; PMOS adds pSD and lies in an n-well drawn
  # elsewhere
  def mos(x, y, pmos: false)
    rect(:activ, x - 1, y - 0.5, x + 1, y + 0.5)
    rect(:gatpoly, x - 0.25, y - 0.7, x + 0.25, y + 0.7)
    rect(:psd, x - 1.2, y - 0.7, x + 1.2, y + 0.7) if pmos
  end

  def resistor(x, y)
    rect(:gatpoly, x - 0.25, y - 1, x + 0.25, y + 1)
    rect(:polyres, x - 0.25, y - 0.6, x + 0.25, y + 0.6)
  end

  def capacitor(x, y)
    rect(:mim, x - 1, y - 1, x + 1, y + 1)
  end

  # p+ tie with one contact in its middle
  def tie(x0, y0, x1, y1, contact: true)
    rect(:activ, x0, y0, x1, y1)
    rect(:psd, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    cut((x0 + x1) / 2.0, (y0 + y1) / 2.0) if contact
  end

  # Bare N+ (Activ without pSD)
  def nplus(x0, y0, x1, y1)
    rect(:activ, x0, y0, x1, y1)
  end

  def write(folder)
    @layout.write(File.join(folder, "#{@name}.gds"))
  end
end

def build(out, name)
  layout = Case.new(name)
  yield layout
  layout.write(out)
end

BOX = [0, 0, 8, 4]

# Ring check
build(out, "ring_pass") { |c| c.ring(BOX); c.mos(4, 2) }
build(out, "ring_gap") { |c| c.ring(BOX, gap: [:activ, :metal1]); c.mos(4, 2) }
build(out, "ring_metal_gap") { |c| c.ring(BOX, gap: [:metal1]); c.mos(4, 2) }
build(out, "ring_west_1") { |c| c.ring(BOX, contacts: { west: 1 }); c.mos(4, 2) }
build(out, "ring_least_west") { |c| c.ring(BOX, contacts: { south: 8, north: 8, west: 3, east: 5 }); c.mos(4, 2) }
build(out, "ring_least_east") { |c| c.ring(BOX, contacts: { south: 8, north: 8, west: 5, east: 3 }); c.mos(4, 2) }
build(out, "ring_missing") { |c| c.mos(4, 2) }
build(out, "ring_holes") { |c| c.ring(BOX, bridge: true); c.mos(2, 2) }
build(out, "ring_devices") do |c|
  c.ring([0, 0, 12, 4])
  c.mos(2, 2)
  c.resistor(6, 2)
  c.capacitor(10, 2)
end
build(out, "ring_capacitor_outside") { |c| c.ring(BOX); c.mos(4, 2); c.capacitor(12, 2) }
build(out, "ring_resistor_outside") { |c| c.ring(BOX); c.mos(4, 2); c.resistor(-3, 2) }
build(out, "ring_tie") { |c| c.ring(BOX); c.mos(4, 2); c.tie(12, 0, 13, 1) }
build(out, "ring_well") do |c|
  c.ring([0, 0, 8, 4], kind: :well, contacts: { west: 3, east: 3 })
  c.ring([-2.5, -2.5, 10.5, 6.5], contacts: { south: 6, north: 6, west: 4, east: 4 })
  c.mos(4, 2, pmos: true)
end
build(out, "ring_well_gap") do |c|
  c.ring([0, 0, 8, 4], kind: :well, gap: [:activ, :metal1])
  c.ring([-2.5, -2.5, 10.5, 6.5])
  c.mos(4, 2, pmos: true)
end

# Latch-up check: a tie strip from x 0 to 1 um, and 0.5 um N+ squares whose
# far edge lies the given distance east of it
def strip(c)
  c.tie(0, -15, 1, 15)
end

def square(c, distance, y)
  c.nplus(1 + distance - 0.5, y - 0.25, 1 + distance, y + 0.25)
end

[["19_9", 19.9], ["20", 20.0], ["20_1", 20.1]].each do |suffix, distance|
  build(out, "latch_#{suffix}") { |c| strip(c); square(c, distance, 0) }
end
build(out, "latch_near_first") { |c| strip(c); square(c, 20.5, 5); square(c, 25, -5) }
build(out, "latch_far_first") { |c| strip(c); square(c, 25, 5); square(c, 20.5, -5) }

# Tie corner at (1, 1); far N+ corner 12, 15 and 15, 15 um beyond it
build(out, "latch_diagonal_in") { |c| c.tie(0, 0, 1, 1); c.nplus(12.5, 15.5, 13, 16) }
build(out, "latch_diagonal_out") { |c| c.tie(0, 0, 1, 1); c.nplus(15.5, 15.5, 16, 16) }

# 10 um square in the middle of a 50 um ring hole; the centre is farthest
build(out, "latch_centre") { |c| c.ring([0, 0, 50, 50]); c.nplus(20, 20, 30, 30) }

# N+ from 15 to 25 um, in an n-well from 19 um on
build(out, "latch_well") do |c|
  strip(c)
  c.nplus(16, -0.25, 26, 0.25)
  c.rect(:nwell, 20, -3, 30, 3)
end
build(out, "latch_no_tie") { |c| square(c, 5, 0) }
build(out, "latch_floating_tie") { |c| c.tie(0, -15, 1, 15, contact: false); square(c, 5, 0) }
build(out, "latch_no_nplus") { |c| strip(c) }
