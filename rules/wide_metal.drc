# ----------------------------------------------------------------------------
# wide_metal.drc    Wide-metal spacing, Metal1 to TopMetal2
# ----------------------------------------------------------------------------
#
#   klayout -b -r rules/wide_metal.drc -rd input=GDS -rd cell=CELL -rd report=FILE.lyrdb
#
# Exit 0 on a pass, 1 on a rule violation and 2 when the check cannot run
# (input missing or unreadable, no such cell, a bad option, a cell without
# a device). Every outcome prints one line "check wide_metal CELL: ...".
#
# A wide line is the metal opened by half the width limit (shrunk, then
# grown back), so a line of exactly the limit vanishes and is not wide. The
# space is measured with projection metrics from the edges of the wide part
# to the facing edges of any metal of the same layer, notches included. A
# pair counts where its parallel run is above the run limit (limit + 1 nm)
# and its space is under the space limit, so a space of exactly the limit
# passes. The measurement is transparent because one wide line would
# otherwise shield the wide part of its neighbour.

# Rules, in um
#   layer          gds       space   width   run
RULES = [
  ["Metal1",        8, 0,    0.22,   0.30,   1.0],
  ["Metal2",       10, 0,    0.24,   0.39,   1.0],
  ["Metal2",       10, 0,    0.60,  10.00,  10.0],
  ["Metal3",       30, 0,    0.24,   0.39,   1.0],
  ["Metal3",       30, 0,    0.60,  10.00,  10.0],
  ["Metal4",       50, 0,    0.24,   0.39,   1.0],
  ["Metal4",       50, 0,    0.60,  10.00,  10.0],
  ["Metal5",       67, 0,    0.24,   0.39,   1.0],
  ["Metal5",       67, 0,    0.60,  10.00,  10.0],
  ["TopMetal2",   134, 0,    5.00,   5.00,  50.0],
]

# Range of the least-space figure beside a wide line
SEARCH = 20.0

def fail_run(name, message)
  puts "check wide_metal #{name}: error, #{message}"
  exit 2
end

def micron(value)
  format("%.3f", value)
end

# Input

name = $cell || ($input && File.basename($input, ".*")) || "none"
fail_run(name, "no input given (-rd input=GDS)") unless $input
fail_run(name, "#{$input} is missing") unless File.file?($input)
layout = RBA::Layout.new
begin
  layout.read($input)
rescue => error
  fail_run(name, "#{$input} cannot be read (#{error.message.lines.first.strip})")
end
tops = layout.top_cells
chosen = $cell ? layout.cell($cell) : (tops.size == 1 ? tops[0] : nil)
chosen or fail_run(name, $cell ? "no cell #{$cell} in #{$input}" :
                         tops.empty? ? "no cell in #{$input}" : "#{tops.size} top cells in #{$input}, give one with -rd cell=")
source(chosen)

# KLayout takes a relative report path from the folder of the input, and a
# report it cannot write fails nothing, so the path is fixed here
if $report
  target = File.expand_path($report)
  fail_run(name, "report folder of #{target} is missing") unless File.directory?(File.dirname(target))
  report("Wide-metal spacing of #{name}", target)
end

# Nothing to check where no device is drawn
(input(1, 0).and(input(5, 0)) + input(128, 0) + input(36, 0)).is_empty? and
  fail_run(name, "no MOS gate, rppd body or MIM plate in the cell")

# Checks

least = nil
worst = nil
violations = 0
wide_found = false

RULES.group_by { |rule| rule[0] }.each do |layer, rules|
  metal = input(rules[0][1], rules[0][2])
  markers = []

  # The first rule of a layer has the smallest width and run, so its wide
  # part and run give the least space beside a wide line
  rules.each_with_index do |(_, _, _, space, width, run), index|
    wide = metal.sized(-width / 2.0).sized(width / 2.0)
    next if wide.is_empty?
    wide_found = true
    run_limit = projection_limits(run + 0.001, nil)

    if index == 0
      nearby = metal.sep(wide, SEARCH, projection, run_limit, transparent)
      nearby.data.each do |pair|
        distance = pair.distance * dbu
        least = [distance, layer] if least.nil? || distance < least[0]
      end
    end

    found = metal.sep(wide, space, projection, run_limit, transparent)
    next if found.is_empty?
    found.output("#{layer} space #{space} um",
                 "#{layer} space under #{space} um beside a line wider than #{width} um over a run above #{run} um")
    markers << found.polygons
    found.data.each do |pair|
      distance = pair.distance * dbu
      worst = [distance, layer, space] if worst.nil? || distance < worst[0]
    end
  end

  # One violation a marker area, because a gap between two wide lines is
  # found from both sides and a gap under both limits by both rules
  violations += markers.inject(:+).merged.data.count unless markers.empty?
end

# Result

if worst
  puts "check wide_metal #{name}: fail #{violations} violation#{violations == 1 ? "" : "s"}, least space " \
       "#{micron(worst[0])} um on #{worst[1]} beside a wide line (limit #{micron(worst[2])} um)"
  exit 1
elsif least
  puts "check wide_metal #{name}: pass (least space #{micron(least[0])} um on #{least[1]} beside a wide line)"
elsif wide_found
  puts "check wide_metal #{name}: pass (no run of metal within #{SEARCH.round} um beside a wide line)"
else
  puts "check wide_metal #{name}: pass (no wide line)"
end
