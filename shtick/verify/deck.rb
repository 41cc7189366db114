# shtick's own deck: what the kit's DRC does not know about our row.
#   klayout -b -r deck.rb -rd gds=CELL.gds -rd top=CELL -rd params=params.json -rd out=result.json
# params.json (written by shtick/verify/deck.py from the template, the kit's rules and the
# cell's CDL) holds every number and name used here; nothing is typed into this deck.
#   off_track          a signal pin's Metal1 is not centred on a declared channel track
#   under_accessed     a signal pin offers fewer Via1 landings on Metal2 tracks than required
#                      (a landing counts when its Via1 fits the pin's Metal1 clear of other
#                      nets' Metal1, and its Metal2 pad, and the track from it to one of the
#                      cell's edges, keep Metal2 spacing from the cell's own Metal2)
#   dynamic_on_metal2  a *.DYNAMIC net has Metal2 (or Via1) on it
#   dynamic_coupling   a dynamic node's Metal1 runs beside a foreign signal too long
#   bent_gates         GatPoly over Activ that is not a plain rectangle
#   rail_edges         a shape inside the share of a rail edge that the row's budget leaves
#                      to the cell across it (vss_keep / vdd_keep: pSD, NWell, Activ, GatPoly,
#                      NFET gates = GatPoly over Activ outside pSD, N+ Activ = Activ outside
#                      pSD, kept that far from the edge), or a layer that must cover the cell's
#                      whole VDD edge that deep (vdd_cover) and does not
# and, beside the checks, what was looked at: checked.gates = the number of gates (merged
# GatPoly over Activ polygons) the bent_gates check saw, so a test can tell "every gate
# straight" from "no gate seen".
require 'json'

P = JSON.parse(File.read($params))
ly = RBA::Layout.new
ly.read($gds)
top = ly.cell($top)
dbu = ly.dbu
um = ->(v) { (v / dbu).round }
li = ->(name) { ln, dt = P["layers"][name]; ly.find_layer(ln, dt) }
region = ->(name) { (l = li.(name)) ? RBA::Region.new(top.begin_shapes_rec(l)) : RBA::Region.new }
texts = ->(name) { (l = li.(name)) ? RBA::Texts.new(top.begin_shapes_rec(l)) : RBA::Texts.new }

# connectivity Metal1 - Via1 - Metal2, GatPoly through Cont, names from Metal1 and TEXT labels
l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, top, []))
lay = {}
%w[Metal1 Via1 Metal2 Cont GatPoly].each { |n| lay[n] = l2n.make_layer(li.(n) || ly.layer, n) }
lbl_m1 = l2n.make_text_layer(li.("Metal1.text") || ly.layer, "m1t")
lbl_tx = l2n.make_text_layer(li.("TEXT") || ly.layer, "tt")
lay.each_value { |l| l2n.connect(l) }
l2n.connect(lay["Metal1"], lay["Via1"]); l2n.connect(lay["Via1"], lay["Metal2"])
l2n.connect(lay["Metal1"], lay["Cont"]); l2n.connect(lay["Cont"], lay["GatPoly"])
l2n.connect(lay["Metal1"], lbl_m1); l2n.connect(lay["Metal1"], lbl_tx)
l2n.extract_netlist
circuit = l2n.netlist.circuit_by_name(top.name)
net_shapes = lambda do |name, layer|
  net = circuit && circuit.net_by_name(name)
  net ? l2n.shapes_of_net(net, lay[layer], true) : RBA::Region.new
end

out = Hash.new { |h, k| h[k] = [] }
m1 = region.("Metal1").merged
m2 = region.("Metal2").merged
height = um.(P["height"])
rails = P["rails"]
tracks = P["track_y"].map { |y| um.(y) }
pin_texts = texts.("Metal1.text").each.map { |t| [t.string, t.x, t.y] }.reject { |s, _, _| rails.include?(s) }

pin_texts.each do |name, x, y|
  pin = region.("Metal1.pin").interacting(RBA::Region.new(RBA::Box.new(x - 1, y - 1, x + 1, y + 1)))
  if pin.is_empty?
    out["off_track"] << { "pin" => name, "why" => "no Metal1.pin shape under its label" }
    next
  end
  pin.each do |poly|
    b = poly.bbox
    cy = (b.bottom + b.top) / 2
    unless tracks.include?(cy)
      out["off_track"] << { "pin" => name, "y_um" => cy * dbu, "tracks_um" => P["track_y"] }
    end
    # Via1 landings on Metal2 tracks crossing the pin
    own = net_shapes.(name, "Metal1").merged
    own = pin if own.is_empty?
    others = m1 - own
    others_m2 = m2 - net_shapes.(name, "Metal2").merged
    m2h, m2e, m2s = um.(P["m2"]["half"]), um.(P["m2"]["endcap"]), um.(P["m2"]["space"])
    vh = um.(P["via"]["half"])
    clear = ->(box) { (RBA::Region.new(box).sized(m2s) & others_m2).is_empty? }
    hx = um.(P["via"]["half"] + P["via"]["endcap"])
    hy = um.(P["via"]["half"] + P["via"]["side"])
    space = um.(P["m1_space"])
    n = 0
    x0, pitch = um.(P["m2_x0"]), um.(P["m2_pitch"])
    k = ((b.left - x0).to_f / pitch).ceil
    while (xx = x0 + k * pitch) <= b.right
      pad = RBA::Region.new(RBA::Box.new(xx - hx, cy - hy, xx + hx, cy + hy))
      fits = (pad - own).is_empty? && (pad.sized(space) & others).is_empty? &&
             clear.(RBA::Box.new(xx - m2h, cy - vh - m2e, xx + m2h, cy + vh + m2e)) &&
             (clear.(RBA::Box.new(xx - m2h, cy, xx + m2h, height)) ||
              clear.(RBA::Box.new(xx - m2h, 0, xx + m2h, cy)))
      n += 1 if fits
      k += 1
    end
    if n < P["min_access"]
      out["under_accessed"] << { "pin" => name, "access_points" => n, "required" => P["min_access"] }
    end
  end
end

gap = um.(P["coupling"]["gap"])
# compared in database units: in floats a run of exactly 0.7 um (700 * 0.001) exceeds 0.7
max_run = um.(P["coupling"]["max_run"])
P["dynamic"].each do |name|
  [%w[Metal2 Metal2], %w[Via1 Via1]].each do |layer, _|
    s = net_shapes.(name, layer)
    out["dynamic_on_metal2"] << { "net" => name, "layer" => layer, "shapes" => s.count } unless s.is_empty?
  end
  dyn = net_shapes.(name, "Metal1").merged
  next if dyn.is_empty?
  circuit.each_net do |other|
    next if other.name == name || rails.include?(other.name)
    o = l2n.shapes_of_net(other, lay["Metal1"], true).merged
    next if o.is_empty?
    run = 0
    dyn.separation_check(o, gap, false, RBA::Region::Projection).each do |ep|
      run += ep.first.length
    end
    if run > max_run
      out["dynamic_coupling"] << { "net" => name, "beside" => other.name || "(unnamed)",
                                   "run_um" => (run * dbu).round(3), "max_um" => P["coupling"]["max_run"] }
    end
  end
end

gates = (region.("GatPoly") & region.("Activ")).merged
gates.each do |g|
  out["bent_gates"] << { "bbox_um" => g.bbox.to_dtype(dbu).to_s } unless g.is_box?
end

# the rail-edge budget, in the cell's own frame: VSS edge at y = 0, VDD edge at the row height
box = region.("prBoundary").bbox
box = top.bbox if box.empty?
psd, activ, poly = region.("pSD").merged, region.("Activ").merged, region.("GatPoly").merged
layers = { "pSD" => psd, "NWell" => region.("NWell").merged, "Activ" => activ, "GatPoly" => poly,
           "nfet_gate" => (poly & activ) - psd, "n_activ" => activ - psd }
far = box.width + height
keep = lambda do |edge, layer, d, band|
  hit = layers.fetch(layer) & RBA::Region.new(band)
  next if hit.is_empty?
  b = hit.bbox
  near = edge == "VSS" ? b.bottom : height - b.top
  out["rail_edges"] << { "edge" => edge, "layer" => layer, "keep_um" => d,
                         "nearest_um" => (near * dbu).round(3) }
end
P["rail_edges"]["vss_keep"].each do |layer, d|
  keep.("VSS", layer, d, RBA::Box.new(box.left - far, -far, box.right + far, um.(d)))
end
P["rail_edges"]["vdd_keep"].each do |layer, d|
  keep.("VDD", layer, d, RBA::Box.new(box.left - far, height - um.(d), box.right + far, height + far))
end
P["rail_edges"]["vdd_cover"].each do |layer, d|
  bare = RBA::Region.new(RBA::Box.new(box.left, height - um.(d), box.right, height)) - layers.fetch(layer)
  next if bare.is_empty?
  out["rail_edges"] << { "edge" => "VDD", "layer" => layer, "cover_um" => d,
                         "bare_um2" => (bare.area * dbu * dbu).round(4) }
end

result = {}
%w[off_track under_accessed dynamic_on_metal2 dynamic_coupling bent_gates rail_edges].each { |k| result[k] = out[k] }
result["checked"] = { "gates" => gates.count }
File.write($out, JSON.pretty_generate(result))
