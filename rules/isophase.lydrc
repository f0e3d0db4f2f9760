<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>isophase-sync-cells: own hardening rules</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# Own rule deck

# -rd variables
# isophase.deck passes every rule value from the rule table and every kit layer number from
# isophase.kit, so this deck holds no number of its own. Rule names are the rule table's keys.
def need(name)
  v = $vars_in[name]
  (v.nil? || v.to_s.empty?) and raise "isophase deck: -rd #{name} missing"
  v.to_s
end

def num(name)
  s = need(name)
  Float(s) rescue raise("isophase deck: -rd #{name}=#{s} is not a number")
end

# Collect the -rd variables, which KLayout sets as globals
$vars_in = {}
%w(input top_cell report schematic kind variant layers height site_width supply_width
   clock_width y_a keepout ring_width contacts_min contact_gap_max s_qq vdd vss
   rail_a_pin rail_b_pin pin_phi pin_phib nmos pmos).each do |k|
  $vars_in[k] = eval("$#{k}")
end

# Delete an old report first, so that a run that stops early leaves none
out_path = need("report")
File.delete(out_path) if File.exist?(out_path)
$violations = []
$info = []

# Database units to um, at the kit's 1 nm database unit
def um(v)
  v * 0.001
end

# Database units printed in um to the nm
def f3(v)
  format("%.3f", um(v))
end

# Collect violations and measured values
def violation(rule, x_dbu, y_dbu, msg)
  $violations << [rule, um(x_dbu), um(y_dbu), msg]
end

def note(msg)
  $info << msg
end

# Cell kind, layers and layout
kind = need("kind")
%w(logic physical interface).include?(kind) or raise "isophase deck: kind #{kind} unknown"
H = num("height")
SITE_WIDTH = num("site_width")
LAYERS = {}
need("layers").split(",").each do |e|
  name, ld = e.split(":")
  l, d = ld.split("/").map { |s| Integer(s) }
  LAYERS[name] = [l, d]
end
%w(Activ GatPoly Cont Metal1 Metal1.text Metal1.pin pSD Via1 Metal2 Metal2.text Metal2.pin NWell
   prBoundary).each { |k| LAYERS[k] or raise "isophase deck: layer #{k} not passed" }

File.exist?(need("input")) or raise "isophase deck: layout #{$input} missing"
source($input, need("top_cell"))
ly = source.layout
top = ly.cell(need("top_cell"))
top or raise "isophase deck: no cell #{$top_cell} in #{$input}"
dbu = ly.dbu
to_dbu = lambda { |v| (v / dbu).round }

# Input layers, flat
flat
activ    = input(*LAYERS["Activ"])
gatpoly  = input(*LAYERS["GatPoly"])
cont     = input(*LAYERS["Cont"])
metal1   = input(*LAYERS["Metal1"])
psd      = input(*LAYERS["pSD"])
via1     = input(*LAYERS["Via1"])
metal2   = input(*LAYERS["Metal2"])
nwell    = input(*LAYERS["NWell"])
boundary = input(*LAYERS["prBoundary"])
m1_text  = labels(*LAYERS["Metal1.text"]) + labels(*LAYERS["Metal1.pin"])
m2_text  = labels(*LAYERS["Metal2.text"]) + labels(*LAYERS["Metal2.pin"])

# template.boundary: one prBoundary box at the origin, template.height high, a multiple of
# template.site_width wide
boxes = boundary.data.each.to_a
width_um = nil
if boxes.size != 1 || !boxes[0].is_box?
  violation("template.boundary", 0, 0, "#{boxes.size} prBoundary shapes, not one box")
else
  b = boxes[0].bbox
  width_um = um(b.width)
  b.left == 0 && b.bottom == 0 or
    violation("template.boundary", b.left, b.bottom, "prBoundary not at the origin")
  b.height == to_dbu.call(H) or
    violation("template.boundary", b.left, b.top, "height #{f3(b.height)} um, not template.height #{H} um")
  (b.width % to_dbu.call(SITE_WIDTH)) == 0 or
    violation("template.boundary", b.right, b.bottom, "width #{width_um} um is not a multiple of template.site_width #{SITE_WIDTH} um")
end
width_um ||= um(top.bbox.width)
Wd = to_dbu.call(width_um)

# rails.supply: VDD and VSS Metal1 rails over the full width, rails.supply.width wide, centred
# on the top and bottom edges, each holding its label
def covered(region, box)
  (RBA::Region.new(box) - region).is_empty?
end

supply_half = to_dbu.call(num("supply_width") / 2)
metal1_merged = metal1.data.merged
{ need("vss") => 0, need("vdd") => to_dbu.call(H) }.each do |net, y|
  rail = RBA::Box.new(0, y - supply_half, Wd, y + supply_half)
  covered(metal1_merged, rail) or violation("rails.supply", Wd / 2, y, "#{net} rail: Metal1 does not cover #{f3(rail.left)}..#{f3(rail.right)} x #{f3(rail.bottom)}..#{f3(rail.top)} um")
  m1_text.data.each.any? { |t| t.string == net && rail.contains?(t.position) } or
    violation("rails.supply", Wd / 2, y, "#{net} rail holds no #{net} label")
end

# rails.clock: Metal2 rails A (y_a) and B (height - y_a) over the full width, rails.clock.width wide
clock_half = to_dbu.call(num("clock_width") / 2)
ya = to_dbu.call(num("y_a"))
yb = to_dbu.call(H) - ya
rail_box = { "A" => RBA::Box.new(0, ya - clock_half, Wd, ya + clock_half), "B" => RBA::Box.new(0, yb - clock_half, Wd, yb + clock_half) }
metal2_merged = metal2.data.merged
rail_box.each do |name, rb|
  covered(metal2_merged, rb) or violation("rails.clock", Wd / 2, rb.center.y, "rail #{name}: Metal2 does not cover #{f3(rb.left)}..#{f3(rb.right)} x #{f3(rb.bottom)}..#{f3(rb.top)} um")
end

# rails.clock.keepout: no other Metal2 within rails.clock.keepout of a rail
rails = RBA::Region.new
rail_box.each_value { |rb| rails.insert(rb) }
others = metal2_merged.not_interacting(rails)
keepout = to_dbu.call(num("keepout"))
rails.separation_check(others, keepout, false, RBA::Region::Euclidian).each do |ep|
  c = ep.bbox.center
  violation("rails.clock.keepout", c.x, c.y, "Metal2 #{f3(ep.distance)} um from a power-clock rail, under rails.clock.keepout #{f3(keepout)} um")
end

# variants: PHI and PHIB labels on the rails that the variant names
variant = need("variant")
pin_of = { "A" => need("rail_a_pin"), "B" => need("rail_b_pin") }
rail_box.each do |name, rb|
  on = m2_text.data.each.select { |t| rb.contains?(t.position) }.map(&:string)
  if variant != "none" && on != [pin_of[name]]
    violation("variants", Wd / 2, rb.center.y, "rail #{name} of a #{variant} cell carries #{on.empty? ? 'no label' : on.join(',')}, not #{pin_of[name]}")
  end
end

# Devices and nets
pactiv = activ & psd
nactiv = activ - psd
tgate  = gatpoly & activ
ngate  = (nactiv - nwell) & tgate
pgate  = (pactiv & nwell) & tgate
nsd    = (nactiv - nwell).interacting(ngate) - ngate
psdr   = (pactiv & nwell).interacting(pgate) - pgate
ptap   = (pactiv - nwell).not_interacting(tgate)
ntap   = (nactiv & nwell).not_interacting(tgate)

# Substrate outside NWell as the NMOS bulk
chip   = (boundary + activ + nwell).extents.sized(1.0)
pwell  = chip - nwell

# Extraction and connectivity
nmos_name = need("nmos")
pmos_name = need("pmos")
extract_devices(mos4(nmos_name), { "SD" => nsd, "G" => ngate, "tS" => nsd, "tD" => nsd, "tG" => gatpoly, "W" => pwell })
extract_devices(mos4(pmos_name), { "SD" => psdr, "G" => pgate, "tS" => psdr, "tD" => psdr, "tG" => gatpoly, "W" => nwell })

connect(gatpoly, cont)
connect(nsd, cont)
connect(psdr, cont)
connect(ptap, cont)
connect(ntap, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
connect(metal1, m1_text)
connect(metal2, m2_text)
connect(ptap, pwell)
connect(ntap, nwell)

# Netlist and supply nets
nl = netlist
l2n = l2n_data
circ = nl.circuit_by_name(top.name) || nl.top_circuits_count > 0 && nl.each_circuit_top_down.first
circ or raise "isophase deck: no circuit extracted"

def net_named(circ, name)
  circ.each_net.find { |n| n.name.to_s.split(",").include?(name) }
end

vdd_net = net_named(circ, need("vdd"))
vss_net = net_named(circ, need("vss"))
phi_net = net_named(circ, need("pin_phi"))
phib_net = net_named(circ, need("pin_phib"))

# Devices: class, nets, gate region, diode or not (gate on its own source or drain)
devices = []
circ.each_device do |dv|
  dc = dv.device_class
  t = {}
  %w(S G D B).each { |tn| t[tn] = dv.net_for_terminal(dc.terminal_id(tn)) }
  gate = RBA::Region.new
  if t["G"]
    t["G"].each_terminal do |tr|
      next unless tr.device.id == dv.id && tr.terminal_id == dc.terminal_id("G")
      l2n.shapes_of_terminal(tr).each_value { |r| gate += r }
    end
  end
  gate = gate & (dc.name == nmos_name ? ngate.data : pgate.data)
  diode = t["G"] && [t["S"], t["D"]].compact.any? { |n| n.cluster_id == t["G"].cluster_id }
  c = gate.is_empty? ? RBA::Point.new(0, 0) : gate.bbox.center
  devices << { :dev => dv, :cls => dc.name, :t => t, :gate => gate, :diode => diode, :at => c }
end
note("devices #{devices.size}: #{devices.count { |x| x[:cls] == nmos_name }} #{nmos_name}, #{devices.count { |x| x[:cls] == pmos_name }} #{pmos_name}, #{devices.count { |x| x[:diode] }} diodes")

# Guard rings
ring_width = to_dbu.call(num("ring_width"))
contacts_min = Integer(num("contacts_min"))
gap_max = num("contact_gap_max")

# Position of point p along the closed path pts (arc length from pts[0]), by its nearest edge
def arc_pos(pts, p)
  best = nil
  acc = 0.0
  pts.each_with_index do |a, i|
    b = pts[(i + 1) % pts.size]
    dx, dy = (b.x - a.x).to_f, (b.y - a.y).to_f
    len = Math.hypot(dx, dy)
    t = len > 0 ? [[((p.x - a.x) * dx + (p.y - a.y) * dy) / (len * len), 0.0].max, 1.0].min : 0.0
    q = [a.x + t * dx, a.y + t * dy]
    dist = Math.hypot(p.x - q[0], p.y - q[1])
    best = [dist, acc + t * len] if best.nil? || dist < best[0]
    acc += len
  end
  [best[1], acc]
end

# Check each ring's tie (ring.closed), its contacts (ring.contacts_min) and its largest contact gap
# along the centre line (ring.contact_gap_max), and return the area inside the tied rings
def ring_check(rings, net, type, cont_r, ring_width, contacts_min, gap_max, l2n, tap_layer)
  good = RBA::Region.new
  net_r = net ? l2n.shapes_of_net(net, tap_layer.data, true) : RBA::Region.new
  rings.each do |poly|
    pr = RBA::Region.new(poly)
    on_net = !net.nil? && !pr.interacting(net_r).is_empty?
    on_net or violation("ring.closed", poly.bbox.left, poly.bbox.bottom, "#{type} ring at #{f3(poly.bbox.left)},#{f3(poly.bbox.bottom)} um is not tied to #{net ? net.name : 'its supply (no such net)'}")
    conts = cont_r.inside(pr).each.map { |cp| cp.bbox.center }
    if conts.size < contacts_min
      violation("ring.contacts_min", poly.bbox.left, poly.bbox.bottom, "#{type} ring at #{f3(poly.bbox.left)},#{f3(poly.bbox.bottom)} um holds #{conts.size} contacts, fewer than ring.contacts_min #{contacts_min}")
    else
      mid = RBA::Region.new(RBA::Polygon.new(poly.each_point_hull.to_a)).sized(-ring_width / 2).each.to_a
      mid.size == 1 or raise "isophase deck: ring at #{f3(poly.bbox.left)},#{f3(poly.bbox.bottom)} um: centre line not one loop"
      pts = mid[0].each_point_hull.to_a
      pos = conts.map { |q| arc_pos(pts, q) }
      per = pos[0][1]
      s = pos.map { |x| x[0] }.sort
      gaps = s.each_cons(2).map { |a, b| [b - a, a] } + [[per - s[-1] + s[0], s[-1]]]
      worst = gaps.max_by { |g| g[0] }
      note("#{type} ring at #{f3(poly.bbox.left)},#{f3(poly.bbox.bottom)} um: #{conts.size} contacts, largest gap #{f3(worst[0])} um")
      if um(worst[0]) > gap_max + 1e-9
        violation("ring.contact_gap_max", poly.bbox.left, poly.bbox.bottom, "#{type} ring at #{f3(poly.bbox.left)},#{f3(poly.bbox.bottom)} um: #{f3(worst[0])} um between neighbouring contacts along it, over ring.contact_gap_max #{gap_max} um")
      end
    end
    good += RBA::Region.new(poly).holes if on_net
  end
  good
end

# Take a ring as a merged tap with a hole: a ring drawn open has none and encloses nothing
p_rings = ptap.data.merged.with_holes(1, nil, false)
n_rings = ntap.data.merged.with_holes(1, nil, false)
p_in = ring_check(p_rings.each.to_a, vss_net, "p+", cont.data, ring_width, contacts_min, gap_max, l2n, ptap)
n_in = ring_check(n_rings.each.to_a, vdd_net, "n+", cont.data, ring_width, contacts_min, gap_max, l2n, ntap)

# ring.closed: every sg13_lv_nmos inside a closed p+ ring on VSS, every diode sg13_lv_pmos inside a
# closed n+ ring in NWell on VDD
devices.each do |x|
  if x[:cls] == nmos_name
    need_in, what = p_in, "#{nmos_name} #{x[:diode] ? 'diode' : 'network device'}"
    ring = "a closed p+ ring on #{need('vss')}"
  elsif x[:diode]
    need_in, what = n_in, "#{pmos_name} diode"
    ring = "a closed n+ ring on #{need('vdd')}"
  else
    next
  end
  if x[:gate].is_empty? || !x[:gate].not_inside(need_in).is_empty?
    violation("ring.closed", x[:at].x, x[:at].y, "#{what} #{x[:dev].expanded_name} is not inside #{ring}")
  end
end

# cells.supply_use: in logic cells no transistor source, drain or gate on VDD or VSS
if kind == "logic"
  devices.each do |x|
    %w(S G D).each do |tn|
      n = x[:t][tn]
      next unless n && [vdd_net, vss_net].compact.any? { |s| s.cluster_id == n.cluster_id }
      violation("cells.supply_use", x[:at].x, x[:at].y, "#{x[:cls]} #{x[:dev].expanded_name}: #{tn} on #{n.name} in a logic cell (VDD/VSS may touch only wells, taps and rings)")
    end
  end
end

# variants: in logic cells each rail reaches the diodes of its role and only those, PHI the
# charging diodes sg13_lv_pmos and PHIB the recovering diodes sg13_lv_nmos. Each rail is judged by
# the pin that the variant puts on it and each clock net by its label, so that neither a cell drawn
# as the other variant nor a cell whose labels alone are swapped passes.
if kind == "logic"
  role = { need("pin_phi") => [pmos_name, "charging diode"], need("pin_phib") => [nmos_name, "recovering diode"] }
  judged = []
  rail_box.each do |name, rb|
    rn = l2n.probe_net(metal2.data, RBA::DPoint.new(um(rb.center.x), um(rb.center.y)))
    judged << [rn, pin_of[name], "rail #{name} (#{pin_of[name]} in #{variant})", rb.center.y]
  end
  [[phi_net, need("pin_phi")], [phib_net, need("pin_phib")]].each do |net, pin|
    judged << [net, pin, "net #{pin} (by its label)", Wd / 2] unless judged.any? { |j| j[0] && net && j[0].cluster_id == net.cluster_id && j[1] == pin }
  end
  judged.each do |rn, pin, where, y|
    cls, what = role[pin]
    if rn.nil?
      violation("variants", Wd / 2, y, "#{where}: no such net")
      next
    end
    on_rail = devices.select { |x| x[:diode] && [x[:t]["S"], x[:t]["D"]].compact.any? { |n| n.cluster_id == rn.cluster_id } }
    wrong = on_rail.reject { |x| x[:cls] == cls }
    unless wrong.empty?
      at = wrong[0][:at]
      violation("variants", at.x, at.y, "#{where} reaches #{wrong.size} #{wrong.map { |x| x[:cls] }.uniq.join('/')} diodes (first at #{f3(at.x)},#{f3(at.y)} um), not #{what}s #{cls}")
    end
    role_devs = devices.select { |x| x[:diode] && x[:cls] == cls }
    off = role_devs.reject { |x| [x[:t]["S"], x[:t]["D"]].compact.any? { |n| n.cluster_id == rn.cluster_id } }
    unless off.empty?
      at = off[0][:at]
      violation("variants", at.x, at.y, "#{off.size} #{what}s #{cls} (first at #{f3(at.x)},#{f3(at.y)} um) are not on #{where}")
    end
    role_devs.empty? and violation("variants", Wd / 2, y, "#{where}: the cell holds no #{what} #{cls}")
  end
end

# Schematic netlist, one .subckt of the two MOS classes
def read_schematic(path, nmos_name, pmos_name)
  # Lines without comments, continuations joined
  File.exist?(path) or raise "isophase deck: schematic #{path} missing"
  lines = []
  File.readlines(path).each do |l|
    l = l.sub(/[;$].*/, "").rstrip
    next if l.strip.empty? || l.strip.start_with?("*")
    if l.start_with?("+") && !lines.empty?
      lines[-1] += " " + l[1..]
    else
      lines << l
    end
  end

  # Device classes
  nl = RBA::Netlist.new
  cls = {}
  [nmos_name, pmos_name].each do |m|
    dc = RBA::DeviceClassMOS4Transistor.new
    dc.name = m
    nl.add(dc)
    cls[m] = dc
  end

  # Subcircuit, devices, w and l
  circ = nil
  nets = {}
  getnet = lambda { |nm| nets[nm] ||= (circ.net_by_name(nm) || circ.create_net(nm)) }
  lines.each do |l|
    w = l.split
    if w[0].downcase == ".subckt"
      circ and raise "isophase deck: #{path}: more than one .subckt"
      circ = RBA::Circuit.new
      circ.name = w[1]
      nl.add(circ)
      w[2..].each do |pn|
        pin = circ.create_pin(pn)
        circ.connect_pin(pin, getnet.call(pn))
      end
    elsif w[0].downcase == ".ends"
      next
    elsif w[0] =~ /^[xXmM]/
      circ or raise "isophase deck: #{path}: device outside .subckt: #{l}"
      pos = w[1..].reject { |x| x.include?("=") }
      par = Hash[w[1..].select { |x| x.include?("=") }.map { |x| x.split("=", 2) }]
      model = pos[-1]
      cls[model] or raise "isophase deck: #{path}: device #{w[0]} of model #{model}, not #{nmos_name} or #{pmos_name}"
      pos.size == 5 or raise "isophase deck: #{path}: #{w[0]}: #{pos.size - 1} nodes, not 4"
      dv = circ.create_device(cls[model], w[0])
      %w(D G S B).each_with_index { |tn, i| dv.connect_terminal(tn, getnet.call(pos[i])) }
      mul = { "u" => 1.0, "n" => 1e-3, "m" => 1e3, "p" => 1e-6 }
      %w(w l).each do |k|
        v = par[k] or raise "isophase deck: #{path}: #{w[0]} has no #{k}="
        m = v.match(/^([-+0-9.eE]+)([unmp]?)$/i) or raise "isophase deck: #{path}: #{w[0]} #{k}=#{v} unreadable"
        dv.set_parameter(k.upcase, Float(m[1]) * (m[2].empty? ? 1e6 : mul[m[2].downcase]))
      end
    else
      raise "isophase deck: #{path}: line not read: #{l}"
    end
  end
  circ or raise "isophase deck: #{path}: no .subckt"
  [nl, circ]
end

# match: the extracted netlist matches the schematic and every pair is found
sch_path = need("schematic")
if sch_path != "none"
  sch, scirc = read_schematic(sch_path, nmos_name, pmos_name)
  lnl = nl.dup
  lnl.combine_devices
  sch.combine_devices
  lcirc = lnl.circuit_by_name(top.name)
  lcirc.name = scirc.name
  lnl.make_top_level_pins
  # Ignore W and L (an absolute tolerance of 1e9), since signoff's LVS compares sizes
  [lnl, sch].each do |n|
    n.each_device_class do |dc|
      dc.equal_parameters = RBA::EqualDeviceParameters.new(RBA::DeviceClassMOS4Transistor::PARAM_W, 1e9, 0.0) +
                            RBA::EqualDeviceParameters.new(RBA::DeviceClassMOS4Transistor::PARAM_L, 1e9, 0.0)
    end
  end
  comp = RBA::NetlistComparer.new
  scirc.each_net do |sn|
    ln = net_named(lcirc, sn.name)
    comp.same_nets(lcirc, scirc, ln, sn) if ln
  end
  xref = RBA::NetlistCrossReference.new
  matched = comp.compare(lnl, sch, xref)
  note("netlist match #{matched ? 'yes' : 'no'}")
  # Count a failed match as a violation, since it leaves the pairs' nets in doubt
  matched or violation("match", 0, 0, "the extracted netlist does not match #{File.basename(sch_path)} (#{lnl.circuit_by_name(scirc.name).each_device.count} devices against #{scirc.each_device.count}); pairs found through it can't be trusted")
  by_sch = {}
  xref.each_circuit_pair do |cp|
    xref.each_net_pair(cp) do |np|
      next unless np.first && np.second
      next unless [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning].include?(np.status)
      by_sch[np.second.name] = np.first
    end
  end

  # harden.s_qq: for each pair X/XB of the schematic, source/drain Activ of X at least
  # harden.s_qq from any of XB
  pairs = scirc.each_net.map(&:name).select { |n| scirc.net_by_name(n + "B") }.sort
  pairs.each do |x|
    xb = x + "B"
    # Find a labelled net by its label and an inner net through the netlist match. The layout nets
    # of the combined netlist keep the cluster ids of the extracted ones.
    found = [x, xb].map do |nm|
      net_named(circ, nm) || (by_sch[nm] && circ.net_by_cluster_id(by_sch[nm].cluster_id))
    end
    ox, oxb = found
    if ox.nil? || oxb.nil?
      miss = [x, xb].each_with_index.select { |nm, i| found[i].nil? }.map(&:first)
      violation("match", 0, 0, "pair #{x}/#{xb}: #{miss.join(', ')} neither labelled nor matched to a layout net")
      next
    end
    if ox.cluster_id == oxb.cluster_id
      violation("match", 0, 0, "pair #{x}/#{xb}: one layout net (#{ox.name})")
      next
    end
    rx = l2n.shapes_of_net(ox, nsd.data, true) + l2n.shapes_of_net(ox, psdr.data, true)
    rxb = l2n.shapes_of_net(oxb, nsd.data, true) + l2n.shapes_of_net(oxb, psdr.data, true)
    if rx.is_empty? || rxb.is_empty?
      note("pair #{x}/#{xb}: no source/drain Activ on #{rx.is_empty? ? x : xb}")
      next
    end
    # Measure up to twice the cell's size, so that every pair gets a distance
    big = [Wd, to_dbu.call(H)].max * 2
    eps = rx.separation_check(rxb, big, false, RBA::Region::Euclidian).each.to_a
    if eps.empty?
      violation("harden.s_qq", 0, 0, "pair #{x}/#{xb}: no distance measured")
      next
    end
    near = eps.min_by { |ep| [ep.distance, ep.bbox.center.x, ep.bbox.center.y] }
    c = near.bbox.center
    note("pair #{x}/#{xb}: least Activ distance #{f3(near.distance)} um at #{f3(c.x)},#{f3(c.y)} um")
    if near.distance < to_dbu.call(num("s_qq"))
      violation("harden.s_qq", c.x, c.y, "pair #{x}/#{xb}: Activ #{f3(near.distance)} um apart, under harden.s_qq #{num('s_qq')} um")
    end
  end
end

# Report: one line a violation, "RULE<TAB>x_um<TAB>y_um<TAB>message", lines "info<TAB>..." with
# measured values, and "end<TAB>N" last with N the violation count. The runner fails a report
# without that closing line as an unfinished run.
File.open(out_path, "w") do |f|
  $info.each { |m| f.puts("info\t#{m}") }
  $violations.each { |r, x, y, m| f.puts("#{r}\t#{format('%.3f', x)}\t#{format('%.3f', y)}\t#{m}") }
  f.puts("end\t#{$violations.size}")
end
]]></text>
</klayout-macro>
