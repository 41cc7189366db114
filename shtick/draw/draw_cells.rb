# Draw shtick cells from their JSON channel plans (klayout -b -r draw_cells.rb -rd ...).
#   -rd plans=a.plan.json,b.plan.json  -rd layers=layers.json  -rd out=file.gds
# Every shape comes from the plan; layer numbers come from the kit's .lyp through layers.json.
# GDS is written without timestamps so identical plans give identical files.
require 'json'

layers = JSON.parse(File.read($layers))
ly = RBA::Layout.new
ly.dbu = 0.001
$plans.split(",").each do |path|
  plan = JSON.parse(File.read(path))
  cell = ly.create_cell(plan["cell"])
  plan["shapes"].each do |layer, x1, y1, x2, y2, _net|
    ln, dt = layers[layer]
    cell.shapes(ly.layer(ln, dt)).insert(RBA::Box.new(x1, y1, x2, y2))
  end
  # one merged polygon per touching group, as a designer draws it (rules such as Act.c
  # measure polygon edges, and abutting rectangles would show false inner edges)
  ly.layer_indexes.each do |li|
    merged = RBA::Region.new(cell.shapes(li)).merged
    cell.shapes(li).clear
    cell.shapes(li).insert(merged)
  end
  plan["pins"].each do |p|
    ln, dt = layers[p["layer"]]
    b = p["box"]
    cell.shapes(ly.layer(ln, dt)).insert(RBA::Box.new(b[0], b[1], b[2], b[3]))
  end
  (plan["instances"] || []).each do |name, x, y, orient|
    # a context cell (cells between taps, abutment arrays, arrangements): instances of cells
    # drawn above; true (or "MX") mirrors top to bottom, "MY" left to right, "R180" both
    child = ly.cell(name)
    rot = { true => RBA::Trans::M0, "MX" => RBA::Trans::M0, "MY" => RBA::Trans::M90,
            "R180" => RBA::Trans::R180 }.fetch(orient, RBA::Trans::R0)
    t = RBA::Trans.new(rot, x, y)
    cell.insert(RBA::CellInstArray.new(child.cell_index, t))
  end
  plan["labels"].each do |l|
    ln, dt = layers[l["layer"]]
    cell.shapes(ly.layer(ln, dt)).insert(RBA::Text.new(l["text"], RBA::Trans.new(l["x"], l["y"])))
  end
end
opt = RBA::SaveLayoutOptions.new
opt.format = "GDS2"
opt.gds2_write_timestamps = false
opt.gds2_libname = "shtick_hv"
ly.write($out, opt)
