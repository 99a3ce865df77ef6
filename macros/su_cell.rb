# Draws Suhold cells into a GDS file.
#   klayout -b -r macros/su_cell.rb -rd cell=su_dynlat_1 -rd out=build/su_dynlat_1.gds
#   klayout -b -r macros/su_cell.rb -rd cell=all -rd out=build/suhold.gds
# -rd rules=FILE draws from another rule table (default macros/sg13g2_rules.tsv).
# The file is written under a temporary name and renamed, so a failed run leaves any
# earlier output whole.
require_relative "suhold_draw"

begin
  name = $cell or raise Suhold::Error, "give -rd cell=NAME (or cell=all)"
  out = $out or raise Suhold::Error, "give -rd out=FILE.gds"
  rules = $rules ? Suhold::Rules.new($rules) : Suhold::Rules.new
  layout = RBA::Layout.new
  layout.dbu = 0.001
  names = name == "all" ? Suhold.cell_names : [name]
  names.each { |n| Suhold.draw(layout, n, rules) }
  dir = File.dirname(out)
  Dir.mkdir(dir) unless File.directory?(dir)
  tmp = "#{out}.tmp#{Process.pid}"
  opts = RBA::SaveLayoutOptions.new
  opts.format = "GDS2"
  layout.write(tmp, opts)
  File.rename(tmp, out)
  puts "su_cell: wrote #{names.join(' ')} to #{out}"
rescue Suhold::Error, Errno::ENOENT => e
  $stderr.puts "su_cell: error: #{e.message}"
  exit(1)
end
