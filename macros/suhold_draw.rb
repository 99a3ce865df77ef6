# Shared drawing code for Suhold cells: the rule table, the kit's layers, the cell template
# and the primitives that every cell recipe (cells/<name>/layout.rb) draws with.
# Coordinates are in um; every value is checked to lie on the kit's 5 nm grid.

module Suhold
  ROOT = File.expand_path("..", __dir__)

  # Kit layer names and their GDS layer/datatype (the kit's layer map; "Facts about the kit's tools", section "Template").
  LAYERS = {
    "Activ" => [1, 0], "GatPoly" => [5, 0], "Cont" => [6, 0], "Metal1" => [8, 0],
    "Metal1.pin" => [8, 2], "Metal1.text" => [8, 25], "pSD" => [14, 0], "NWell" => [31, 0],
    "prBoundary" => [189, 4]
  }.freeze

  class Error < StandardError; end

  # The rule table: name -> value in um, read from macros/sg13g2_rules.tsv.
  class Rules
    def initialize(path = File.join(__dir__, "sg13g2_rules.tsv"))
      @values = {}
      header = nil
      File.readlines(path).each_with_index do |line, i|
        next if line.start_with?("#") || line.strip.empty?
        fields = line.chomp.split("\t")
        if header.nil?
          header = fields
          next
        end
        unless fields.size == header.size && fields[1] =~ /\A-?\d+(\.\d+)?\z/
          raise Error, "#{path}:#{i + 1}: malformed rule line: #{line.strip}"
        end
        @values[fields[0]] = fields[1].to_f
      end
      raise Error, "#{path}: no rules read" if @values.empty?
    end

    def [](name)
      @values.fetch(name.to_s) { raise Error, "rule table has no rule '#{name}'" }
    end

    def method_missing(name, *args)
      @values.key?(name.to_s) ? @values[name.to_s] : super
    end

    def respond_to_missing?(name, priv = false)
      @values.key?(name.to_s) || super
    end
  end

  # One standard cell being drawn. A recipe calls these methods inside Suhold.cell.
  class CellBuilder
    attr_reader :rules, :cell, :width

    def initialize(layout, name, sites, rules)
      @layout = layout
      @rules = rules
      @cell = layout.create_cell(name)
      @width = sites * rules.site_width
      @name = name
    end

    def dbu(v)
      n = (v * 1000.0).round
      grid = (rules.grid * 1000).round
      raise Error, "#{@name}: #{v} um is off the #{rules.grid} um grid" unless n % grid == 0
      n
    end

    def layer(name)
      ld = LAYERS.fetch(name) { raise Error, "unknown layer #{name}" }
      @layout.layer(ld[0], ld[1])
    end

    def rect(layer_name, x1, y1, x2, y2)
      box = RBA::Box.new(dbu([x1, x2].min), dbu([y1, y2].min), dbu([x1, x2].max), dbu([y1, y2].max))
      @cell.shapes(layer(layer_name)).insert(box)
    end

    # The kit's template: boundary, Metal1 rails, substrate tie under VSS and well tie under
    # VDD (Activ under both rails, pSD over the substrate tie), NWell and pSD over the PMOS half.
    def template
      r = rules
      h = r.cell_height
      w = @width
      rect("prBoundary", 0, 0, w, h)
      rect("Metal1", 0, -r.rail_half_width, w, r.rail_half_width)
      rect("Metal1", 0, h - r.rail_half_width, w, h + r.rail_half_width)
      rect("Activ", 0, -r.tie_half_height, w, r.tie_half_height)
      rect("Activ", 0, h - r.tie_half_height, w, h + r.tie_half_height)
      rect("pSD", -r.psd_overhang, -r.tie_psd_half_height, w + r.psd_overhang, r.tie_psd_half_height)
      rect("pSD", -r.psd_overhang, r.psd_bottom, w + r.psd_overhang, r.psd_top)
      rect("NWell", -r.nwell_overhang, r.nwell_bottom, w + r.nwell_overhang, r.nwell_top)
      x = r.rail_cont_offset
      while x + r.cont_size / 2 <= w
        cont(x, 0)
        cont(x, h)
        x += r.site_width
      end
      pin("VSS", 0, -r.rail_half_width, w, r.rail_half_width, label_at: [w / 2, 0])
      pin("VDD", 0, h - r.rail_half_width, w, h + r.rail_half_width, label_at: [w / 2, h])
    end

    # A square contact centred at (x, y).
    def cont(x, y)
      c = rules.cont_size / 2
      rect("Cont", x - c, y - c, x + c, y + c)
    end

    # A column of diffusion contacts centred at x, as many as fit between the Activ edges y1
    # and y2. Returns the contact centres, lowest first.
    def diff_contacts(x, y1, y2)
      r = rules
      pitch = r.cont_size + r.cont_space
      lo = y1 + r.activ_enc_cont + r.cont_size / 2
      n = ((y2 - r.activ_enc_cont - r.cont_size / 2 - lo) / pitch + 1e-6).floor + 1
      raise Error, "#{@name}: no room for a contact at x=#{x} between y #{y1} and #{y2}" if n < 1
      ys = (0...n).map { |i| snap(lo + i * pitch) }
      ys.each { |y| cont(x, y) }
      ys
    end

    # A vertical Metal1 bar over contacts centred at x from y1 to y2 (contact centres),
    # with the endcap enclosure at both ends; width defaults to the contact's.
    def bar(x, y1, y2, width: rules.cont_size)
      e = rules.cont_size / 2 + rules.m1_endcap_cont
      rect("Metal1", x - width / 2, y1 - e, x + width / 2, y2 + e)
    end

    # A gate column of width gate_length centred at x, from y1 to y2.
    def gate(x, y1, y2)
      g = rules.gate_length / 2
      rect("GatPoly", x - g, y1, x + g, y2)
    end

    # A contact on GatPoly centred at (x, y) with its enclosing GatPoly pad.
    def poly_contact(x, y)
      e = rules.cont_size / 2 + rules.poly_enc_cont
      rect("GatPoly", x - e, y - e, x + e, y + e)
      cont(x, y)
    end

    # A horizontal Metal1 wire of the minimum width centred on y, from x1 to x2 (its ends).
    def hwire(y, x1, x2)
      w = rules.m1_width / 2
      rect("Metal1", x1, y - w, x2, y + w)
    end

    # A vertical Metal1 wire of the minimum width centred on x, from y1 to y2 (its ends).
    def vwire(x, y1, y2)
      w = rules.m1_width / 2
      rect("Metal1", x - w, y1, x + w, y2)
    end

    # A contact at (x, y) with Metal1 around it, its endcap enclosure on the axis given
    # (:x or :y); a wire that ends on the contact from the other axis needs no more.
    def landed_cont(x, y, endcap)
      c = rules.cont_size / 2
      e = c + rules.m1_endcap_cont
      cont(x, y)
      endcap == :x ? rect("Metal1", x - e, y - c, x + e, y + c) : rect("Metal1", x - c, y - e, x + c, y + e)
    end

    # A contact on diffusion tied to a rail by a Metal1 tab of endcap width, which leaves the
    # lanes on the far side of the contact free: rail :vdd (tab up) or :vss (tab down).
    def rail_tab(x, y, rail)
      e = rules.cont_size / 2 + rules.m1_endcap_cont
      c = rules.cont_size / 2
      cont(x, y)
      rail == :vdd ? rect("Metal1", x - e, y - c, x + e, rules.cell_height) : rect("Metal1", x - e, 0, x + e, y + c)
    end

    # Metal1 with its pin shape and its label: a pin of the cell. More boxes of the same pin
    # (drawn on Metal1 and Metal1.pin, not labelled again) come in `more`.
    def pin(name, x1, y1, x2, y2, label_at: nil, more: [])
      [[x1, y1, x2, y2], *more].each do |b|
        rect("Metal1", *b)
        rect("Metal1.pin", *b)
      end
      lx, ly = label_at || [(x1 + x2) / 2.0, (y1 + y2) / 2.0]
      text = RBA::Text.new(name, RBA::Trans.new(dbu(snap(lx)), dbu(snap(ly))))
      text.size = 200
      @cell.shapes(layer("Metal1.text")).insert(text)
    end

    def snap(v)
      g = rules.grid
      (v / g).round * g
    end
  end

  RECIPES = {}

  # Called by a recipe: registers how to draw one cell of the given width in sites.
  def self.cell(name, sites:, &body)
    RECIPES[name] = [sites, body]
  end

  def self.cell_names
    Dir.glob(File.join(ROOT, "cells", "*", "layout.rb")).map { |p| File.basename(File.dirname(p)) }.sort
  end

  # Draws the named cell into layout and returns its RBA::Cell.
  def self.draw(layout, name, rules)
    recipe = File.join(ROOT, "cells", name, "layout.rb")
    raise Error, "unknown cell '#{name}' (known: #{cell_names.join(', ')})" unless File.file?(recipe)
    load recipe
    sites, body = RECIPES.fetch(name) { raise Error, "#{recipe} defines no cell '#{name}'" }
    builder = CellBuilder.new(layout, name, sites, rules)
    builder.template
    builder.instance_eval(&body)
    builder.cell
  end
end
