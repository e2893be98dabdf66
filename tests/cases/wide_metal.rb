# ----------------------------------------------------------------------------
# wide_metal.rb    Test layouts for the wide-metal check, in KLayout
# ----------------------------------------------------------------------------
#
#   klayout -b -r tests/cases/wide_metal.rb -rd folder=DIR
#
# Writes DIR/NAME.gds with top cell NAME for every case below.

folder = $folder or raise "wide_metal.rb: no folder given (-rd folder=DIR)"

# Layer        gds
LAYERS = {
  "Metal1"    => [8, 0],
  "Metal2"    => [10, 0],
  "Metal3"    => [30, 0],
  "Metal4"    => [50, 0],
  "Metal5"    => [67, 0],
  "TopMetal2" => [134, 0],
  "Activ"     => [1, 0],
  "GatPoly"   => [5, 0],
  "MIM"       => [36, 0],
  "PolyRes"   => [128, 0],
}

# Devices far from the metal, so that a cell has one and the check runs
MOS       = [["Activ", -31.0, -30.5, -29.0, -29.5], ["GatPoly", -30.25, -30.7, -29.75, -29.3]]
RPPD      = [["GatPoly", -30.25, -31.0, -29.75, -29.0], ["PolyRes", -30.25, -30.6, -29.75, -29.4]]
PLATE     = [["MIM", -31.0, -31.0, -29.0, -29.0]]
BARE_POLY = [["GatPoly", -30.25, -31.0, -29.75, -29.0]]

# A wide line along x from 0 to run + 1 um, and above it at the given space
# a neighbour 0.2 um wide (2 um on TopMetal2) from 0.5 um to 0.5 um + run,
# so the parallel run is the neighbour's length
def pair(layer, width, run, space, x = 0.0)
  other = layer == "TopMetal2" ? 2.0 : 0.2
  [[layer, x, 0.0, x + run + 1.0, width],
   [layer, x + 0.5, width + space, x + 0.5 + run, width + space + other]]
end

CASES = {
  # Metal1, 0.22 um beside a line wider than 0.3 um over a run above 1 um
  "m1_space_inside"  => pair("Metal1", 0.31, 1.2, 0.22),
  "m1_space_past"    => pair("Metal1", 0.31, 1.2, 0.215),
  "m1_width_inside"  => pair("Metal1", 0.30, 1.2, 0.215),
  "m1_run_inside"    => pair("Metal1", 0.31, 0.9, 0.215),
  "m1_run_exact"     => pair("Metal1", 0.31, 1.0, 0.215),
  "m1_run_past"      => pair("Metal1", 0.31, 1.01, 0.215),

  # Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um
  "m3_space_inside"  => pair("Metal3", 0.40, 1.2, 0.24),
  "m3_space_past"    => pair("Metal3", 0.40, 1.2, 0.235),
  "m3_width_inside"  => pair("Metal3", 0.39, 1.2, 0.235),
  "m2_space_past"    => pair("Metal2", 0.40, 1.2, 0.235),
  "m4_space_past"    => pair("Metal4", 0.40, 1.2, 0.235),
  "m5_space_past"    => pair("Metal5", 0.40, 1.2, 0.235),

  # Metal2 to Metal5, 0.6 um where width and run pass 10 um
  "m2_wide_inside"   => pair("Metal2", 10.5, 12.0, 0.6),
  "m2_wide_past"     => pair("Metal2", 10.5, 12.0, 0.595),
  "m2_wide_width"    => pair("Metal2", 9.5, 12.0, 0.5),
  "m2_wide_run"      => pair("Metal2", 10.5, 9.5, 0.5),
  "m2_wide_exact"    => pair("Metal2", 10.0, 10.0, 0.5),
  "m5_wide_past"     => pair("Metal5", 10.5, 12.0, 0.595),

  # TopMetal2, 5 um beside a line wider than 5 um over a run above 50 um
  "tm2_space_inside" => pair("TopMetal2", 5.5, 55.0, 5.0),
  "tm2_space_past"   => pair("TopMetal2", 5.5, 55.0, 4.95),
  "tm2_width_inside" => pair("TopMetal2", 5.0, 55.0, 4.95),
  "tm2_run_inside"   => pair("TopMetal2", 5.5, 50.0, 4.95),

  # Two violations of unequal space, in both orders
  "two_less_first"   => pair("Metal1", 0.5, 2.0, 0.2) + pair("Metal1", 0.5, 2.0, 0.21, 10.0),
  "two_more_first"   => pair("Metal1", 0.5, 2.0, 0.21) + pair("Metal1", 0.5, 2.0, 0.2, 10.0),

  # A gap under both Metal2 limits is one violation
  "m2_both"          => pair("Metal2", 10.5, 12.0, 0.2),

  # The least space over layers, from Metal1 and TopMetal2 violations
  "two_layers"       => pair("TopMetal2", 5.5, 55.0, 4.95) + pair("Metal1", 0.31, 1.2, 0.215),

  # Two wide lines 0.215 um apart are one violation
  "wide_wide"        => [["Metal1", 0.0, 0.0, 3.0, 0.5], ["Metal1", 0.0, 0.715, 3.0, 1.215]],

  # Metal2 0.1 um beside a wide Metal1 line is no neighbour
  "other_layer"      => [["Metal1", 0.0, 0.0, 3.0, 0.5], ["Metal2", 0.0, 0.6, 3.0, 0.8]],

  # Neighbour 0.3 um from a wide Metal1 line, with a tab at 0.18 um over
  # 0.5 um of run, which is too short to count
  "hand"             => [["Metal1", 0.0, 0.0, 3.0, 0.5],
                         ["Metal1", 0.0, 0.8, 3.0, 1.0],
                         ["Metal1", 0.2, 0.68, 0.7, 0.8]],

  # Nothing wide
  "narrow"           => [["Metal1", 0.0, 0.0, 3.0, 0.2], ["Metal1", 0.0, 0.3, 3.0, 0.5]],
}

# Cases drawn as given, without the MOS of the cases above
AS_DRAWN = {
  "empty"            => [],
  "no_device"        => pair("Metal1", 0.31, 1.2, 0.215),
  "poly_only"        => pair("Metal1", 0.31, 1.2, 0.215) + BARE_POLY,
  "rppd_only"        => pair("Metal1", 0.31, 1.2, 0.22) + RPPD,
  "mim_only"         => pair("Metal1", 0.31, 1.2, 0.22) + PLATE,
}

# Layouts

CASES.transform_values { |boxes| boxes + MOS }.merge(AS_DRAWN).each do |name, boxes|
  layout = RBA::Layout.new
  layout.dbu = 0.001
  cell = layout.create_cell(name)
  boxes.each do |layer, x0, y0, x1, y1|
    index = layout.layer(*LAYERS.fetch(layer))
    cell.shapes(index).insert(RBA::DBox.new(x0, y0, x1, y1))
  end
  layout.write(File.join(folder, "#{name}.gds"))
end

# Layouts without one top cell: none at all, or two
RBA::Layout.new.write(File.join(folder, "no_cell.gds"))
two = RBA::Layout.new
two.create_cell("first")
two.create_cell("second")
two.write(File.join(folder, "two_cells.gds"))
