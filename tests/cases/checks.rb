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

  # Tap loop around the L-shaped hole (0, 0) (8, 0) (8, 4) (4, 4) (4, 8)
  # (0, 8), 0.5 um wide. One cut sits at each of the six corners of the
  # loop, and each straight stretch between them has its own count, spread
  # evenly along the centre line. The default is a cut every 0.5 um.
  L_STRETCHES = {
    south:      [0.25, 7.75, -0.25, true, 16],
    east_low:   [0.25, 3.75, 8.25, false, 8],
    north_low:  [4.75, 7.75, 4.25, true, 7],
    east_high:  [4.75, 7.75, 4.25, false, 7],
    north_high: [0.25, 3.75, 8.25, true, 8],
    west:       [0.25, 7.75, -0.25, false, 16]
  }
  L_CORNERS = [[-0.25, -0.25], [8.25, -0.25], [8.25, 4.25], [4.25, 4.25], [4.25, 8.25], [-0.25, 8.25]]

  def l_ring(contacts: {})
    tap_loop([[0, 0], [8, 0], [8, 4], [4, 4], [4, 8], [0, 8]])
    L_CORNERS.each { |x, y| cut(x, y) }
    L_STRETCHES.each do |side, (a, b, line, along_x, count)|
      cuts(contacts.fetch(side, count), a, b, line, along_x)
    end
  end

  # Tap loop of the given width around a hole given by its corners, on
  # Activ and Metal1 with pSD over it
  def tap_loop(corners, width: 0.5)
    dbu = @layout.dbu
    hole = RBA::Region.new(RBA::DPolygon.new(corners.map { |x, y| RBA::DPoint.new(x, y) }).to_itype(dbu))
    grow = ->(distance) { hole.sized((distance / dbu).round) }
    tap = grow.(width) - hole
    @top.shapes(@layout.layer(*LAYERS[:activ])).insert(tap)
    @top.shapes(@layout.layer(*LAYERS[:metal1])).insert(tap)
    @top.shapes(@layout.layer(*LAYERS[:psd])).insert(grow.(width + 0.03) - grow.(-0.03))
  end

  # Tap loop around the U-shaped hole (0, 0) (12, 0) (12, 8) (8, 8) (8, 4)
  # (4, 4) (4, 8) (0, 8), 0.5 um wide, with cuts spread evenly along the
  # centre line of each straight stretch and none in the corners
  U_STRETCHES = {
    south:       [0.25, 11.75, -0.25, true, 8],
    east_outer:  [0.25, 7.75, 12.25, false, 6],
    north_right: [8.25, 11.75, 8.25, true, 4],
    west_inner:  [4.75, 7.75, 7.75, false, 4],
    north_low:   [4.75, 7.25, 4.25, true, 4],
    east_inner:  [4.75, 7.75, 4.25, false, 4],
    north_left:  [0.25, 3.75, 8.25, true, 4],
    west:        [0.25, 7.75, -0.25, false, 6]
  }

  def u_ring(contacts: {})
    tap_loop([[0, 0], [12, 0], [12, 8], [8, 8], [8, 4], [4, 4], [4, 8], [0, 8]])
    U_STRETCHES.each do |side, (a, b, line, along_x, count)|
      cuts(contacts.fetch(side, count), a, b, line, along_x)
    end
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

  # p+ tie with one contact, in its middle unless placed elsewhere
  def tie(x0, y0, x1, y1, contact: true, at: nil)
    rect(:activ, x0, y0, x1, y1)
    rect(:psd, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    cut(*(at || [(x0 + x1) / 2.0, (y0 + y1) / 2.0])) if contact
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

# Latch-up cases hold a MIM plate west of the strip, so that the cell has a
# device and the check runs
def build_latch(out, name)
  build(out, name) do |c|
    yield c
    c.capacitor(-10, 0)
  end
end

BOX = [0, 0, 8, 4]

# Layouts without one top cell: none at all, or two
RBA::Layout.new.write(File.join(out, "no_cell.gds"))
two = RBA::Layout.new
two.create_cell("first")
two.create_cell("second")
two.write(File.join(out, "two_cells.gds"))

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

# Cells without a device: no shapes at all, a ring around nothing, or a
# ring around GatPoly without Activ
build(out, "empty") { |c| }
build(out, "ring_no_device") { |c| c.ring(BOX) }
build(out, "ring_poly_only") { |c| c.ring(BOX); c.rect(:gatpoly, 3.75, 1, 4.25, 3) }

# L-shaped rings: the inner east side runs from (4, 4) to (4, 8) and the
# two north sides lie at y 4 and 8 um
build(out, "ring_l") { |c| c.l_ring; c.mos(2, 2) }
build(out, "ring_l_east_0") { |c| c.l_ring(contacts: { east_high: 0 }); c.mos(2, 2) }
build(out, "ring_l_east_1") { |c| c.l_ring(contacts: { east_high: 1 }); c.mos(2, 2) }
build(out, "ring_l_east_2") { |c| c.l_ring(contacts: { east_high: 2 }); c.mos(2, 2) }
build(out, "ring_l_low_least") { |c| c.l_ring(contacts: { north_low: 3, north_high: 5 }); c.mos(2, 2) }
build(out, "ring_l_high_least") { |c| c.l_ring(contacts: { north_low: 5, north_high: 3 }); c.mos(2, 2) }

# U-shaped rings: two north sides at y 8 um, the tops of the arms
build(out, "ring_u") { |c| c.u_ring; c.mos(6, 2) }
build(out, "ring_u_right_1") { |c| c.u_ring(contacts: { north_right: 1 }); c.mos(6, 2) }
build(out, "ring_u_left_1") { |c| c.u_ring(contacts: { north_left: 1 }); c.mos(6, 2) }

# Latch-up check: a tie strip from x 0 to 1 um, and 0.5 um N+ squares whose
# far edge lies the given distance east of it
def strip(c)
  c.tie(0, -15, 1, 15)
end

def square(c, distance, y)
  c.nplus(1 + distance - 0.5, y - 0.25, 1 + distance, y + 0.25)
end

[["19_9", 19.9], ["20", 20.0], ["20_1", 20.1]].each do |suffix, distance|
  build_latch(out, "latch_#{suffix}") { |c| strip(c); square(c, distance, 0) }
end
build_latch(out, "latch_near_first") { |c| strip(c); square(c, 20.5, 5); square(c, 25, -5) }
build_latch(out, "latch_far_first") { |c| strip(c); square(c, 25, 5); square(c, 20.5, -5) }

# Tie corner at (1, 1); far N+ corner 12, 15 and 15, 15 um beyond it
build_latch(out, "latch_diagonal_in") { |c| c.tie(0, 0, 1, 1); c.nplus(12.5, 15.5, 13, 16) }
build_latch(out, "latch_diagonal_out") { |c| c.tie(0, 0, 1, 1); c.nplus(15.5, 15.5, 16, 16) }

# 10 um square in the middle of a 50 um ring hole; the centre is farthest
build_latch(out, "latch_centre") { |c| c.ring([0, 0, 50, 50]); c.nplus(20, 20, 30, 30) }

# N+ from 15 to 25 um, in an n-well from 19 um on
build_latch(out, "latch_well") do |c|
  strip(c)
  c.nplus(16, -0.25, 26, 0.25)
  c.rect(:nwell, 20, -3, 30, 3)
end
build_latch(out, "latch_no_tie") { |c| square(c, 5, 0) }
build_latch(out, "latch_floating_tie") { |c| c.tie(0, -15, 1, 15, contact: false); square(c, 5, 0) }
build_latch(out, "latch_no_nplus") { |c| strip(c) }

# Tie strip with its only contact beside its east edge at x 1 um: outside
# and touching it, over it by one grid step, or inside and flush with it
build_latch(out, "latch_cut_outside") { |c| c.tie(0, -15, 1, 15, at: [1.08, 0]); square(c, 5, 0) }
build_latch(out, "latch_cut_overlap") { |c| c.tie(0, -15, 1, 15, at: [1.075, 0]); square(c, 5, 0) }
build_latch(out, "latch_cut_flush") { |c| c.tie(0, -15, 1, 15, at: [0.92, 0]); square(c, 5, 0) }

# N+ 25 um from the strip and 1.5 um from a tie whose contact lies off it
build_latch(out, "latch_cut_off_near") do |c|
  strip(c)
  square(c, 25, 0)
  c.tie(27, -1, 28, 1, at: [28.08, 0])
end

# Without a device: N+ and a tie alone, or with GatPoly over no Activ
build(out, "latch_no_device") { |c| strip(c); square(c, 5, 0) }
build(out, "latch_poly_only") { |c| strip(c); square(c, 5, 0); c.rect(:gatpoly, -10.25, -1, -9.75, 1) }

# One device of each kind and nothing else
build(out, "latch_mos_only") { |c| c.mos(4, 2) }
build(out, "latch_rppd_only") { |c| c.resistor(4, 2) }
build(out, "latch_mim_only") { |c| c.capacitor(4, 2) }
