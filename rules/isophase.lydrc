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
# isophase.deck passes every rule value and device role from the rule table and every kit layer
# number and device name, so this deck holds no number of its own. Rule names are the rule table's
# keys.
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
   rail_a_pin rail_b_pin pin_phi pin_phib nmos pmos capacitor roles latch capacitors).each do |k|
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
   prBoundary Recog.diode).each { |k| LAYERS[k] or raise "isophase deck: layer #{k} not passed" }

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
recog    = input(*LAYERS["Recog.diode"])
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

# Junction capacitors as the kit's LVS deck finds them: p+ Activ under the diode marker, the anode,
# and that Activ inside NWell, the cathode's side. Diffusion next to a gate belongs to a transistor.
cap_anode = (pactiv & recog).not_interacting(tgate)
cap_well  = cap_anode.inside(nwell)

# Substrate outside NWell as the NMOS bulk
chip   = (boundary + activ + nwell).extents.sized(1.0)
pwell  = chip - nwell

# Extraction and connectivity
nmos_name = need("nmos")
pmos_name = need("pmos")
extract_devices(mos4(nmos_name), { "SD" => nsd, "G" => ngate, "tS" => nsd, "tD" => nsd, "tG" => gatpoly, "W" => pwell })
extract_devices(mos4(pmos_name), { "SD" => psdr, "G" => pgate, "tS" => psdr, "tD" => psdr, "tG" => gatpoly, "W" => nwell })
cap_name = need("capacitor")
extract_devices(diode(cap_name), { "P" => cap_anode, "N" => cap_well })

connect(gatpoly, cont)
connect(nsd, cont)
connect(psdr, cont)
connect(ptap, cont)
connect(ntap, cont)
connect(cap_anode, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
connect(metal1, m1_text)
connect(metal2, m2_text)
connect(ptap, pwell)
connect(ntap, nwell)
connect(cap_well, nwell)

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

# Shapes of one terminal of a device
def terminal_region(l2n, dv, tname)
  tid = dv.device_class.terminal_id(tname)
  r = RBA::Region.new
  n = dv.net_for_terminal(tid) or return r
  n.each_terminal do |tr|
    next unless tr.device.id == dv.id && tr.terminal_id == tid
    l2n.shapes_of_terminal(tr).each_value { |s| r += s }
  end
  r
end

def same_net(a, b)
  !a.nil? && !b.nil? && a.cluster_id == b.cluster_id
end

# Devices: class, nets, gate region, diode or not (gate on its own source or drain). Capacitors
# apart: class, anode and cathode nets, anode region.
devices = []
caps = []
circ.each_device do |dv|
  dc = dv.device_class
  if dc.name == cap_name
    t = { "A" => dv.net_for_terminal(dc.terminal_id("A")), "C" => dv.net_for_terminal(dc.terminal_id("C")) }
    anode = terminal_region(l2n, dv, "A")
    caps << { :dev => dv, :cls => dc.name, :t => t, :at => anode.is_empty? ? RBA::Point.new(0, 0) : anode.bbox.center }
    next
  end
  t = {}
  %w(S G D B).each { |tn| t[tn] = dv.net_for_terminal(dc.terminal_id(tn)) }
  gate = terminal_region(l2n, dv, "G") & (dc.name == nmos_name ? ngate.data : pgate.data)
  diode = t["G"] && [t["S"], t["D"]].compact.any? { |n| n.cluster_id == t["G"].cluster_id }
  c = gate.is_empty? ? RBA::Point.new(0, 0) : gate.bbox.center
  devices << { :dev => dv, :cls => dc.name, :t => t, :gate => gate, :diode => diode, :at => c }
end
note("devices #{devices.size}: #{devices.count { |x| x[:cls] == nmos_name }} #{nmos_name}, #{devices.count { |x| x[:cls] == pmos_name }} #{pmos_name}, #{devices.count { |x| x[:diode] }} diodes; #{caps.size} #{cap_name}")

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

# Schematic netlist, one .subckt of the two MOS classes and the capacitor class. Returns the
# netlist, its circuit and each device as written (name, class, net of each terminal), since the
# roles name devices that combining may merge.
def read_schematic(path, nmos_name, pmos_name, cap_name)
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
  dc = RBA::DeviceClassDiode.new
  dc.name = cap_name
  nl.add(dc)
  cls[cap_name] = dc

  # Subcircuit, devices and their sizes, w and l in um (A and P of a capacitor from them)
  circ = nil
  nets = {}
  written = []
  getnet = lambda { |nm| nets[nm] ||= (circ.net_by_name(nm) || circ.create_net(nm)) }
  mul = { "u" => 1.0, "n" => 1e-3, "m" => 1e3, "p" => 1e-6 }
  size = lambda do |name, par, k|
    v = par[k] or raise "isophase deck: #{path}: #{name} has no #{k}="
    m = v.match(/^([-+0-9.eE]+)([unmp]?)$/i) or raise "isophase deck: #{path}: #{name} #{k}=#{v} unreadable"
    Float(m[1]) * (m[2].empty? ? 1e6 : mul[m[2].downcase])
  end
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
      cls[model] or raise "isophase deck: #{path}: device #{w[0]} of model #{model}, not #{nmos_name}, #{pmos_name} or #{cap_name}"
      terms = model == cap_name ? %w(A C) : %w(D G S B)
      pos.size == terms.size + 1 or raise "isophase deck: #{path}: #{w[0]}: #{pos.size - 1} nodes, not #{terms.size}"
      dv = circ.create_device(cls[model], w[0])
      terms.each_with_index { |tn, i| dv.connect_terminal(tn, getnet.call(pos[i])) }
      wd, ln = size.call(w[0], par, "w"), size.call(w[0], par, "l")
      if model == cap_name
        dv.set_parameter("A", wd * ln)
        dv.set_parameter("P", 2 * (wd + ln))
      else
        dv.set_parameter("W", wd)
        dv.set_parameter("L", ln)
      end
      written << { :name => w[0], :cls => model, :t => Hash[terms.zip(pos[0, terms.size])] }
    else
      raise "isophase deck: #{path}: line not read: #{l}"
    end
  end
  circ or raise "isophase deck: #{path}: no .subckt"
  [nl, circ, written]
end

# Device terminals on a net, counted by class and terminal, source and drain as one
def terminal_kinds(net)
  h = Hash.new(0)
  net or return h
  net.each_terminal do |tr|
    tn = tr.terminal_def.name
    h["#{tr.device.device_class.name} #{%w(S D).include?(tn) ? 'S/D' : tn}"] += 1
  end
  h
end

# match: the extracted netlist matches the schematic and every pair is found
sch_path = need("schematic")
written_devices = nil
scirc = lcirc = nil
lay_of = lambda { |nm| nil }
schematic_name = lambda { |n| nil }
if sch_path != "none"
  sch, scirc, written_devices = read_schematic(sch_path, nmos_name, pmos_name, cap_name)
  lnl = nl.dup
  lnl.combine_devices
  sch.combine_devices
  lcirc = lnl.circuit_by_name(top.name)
  lcirc.name = scirc.name
  lnl.make_top_level_pins
  # Ignore sizes (an absolute tolerance of 1e9), since signoff's LVS compares them
  [lnl, sch].each do |n|
    n.each_device_class do |dc|
      ids = dc.name == cap_name ? [RBA::DeviceClassDiode::PARAM_A, RBA::DeviceClassDiode::PARAM_P] :
                                  [RBA::DeviceClassMOS4Transistor::PARAM_W, RBA::DeviceClassMOS4Transistor::PARAM_L]
      dc.equal_parameters = RBA::EqualDeviceParameters.new(ids[0], 1e9, 0.0) + RBA::EqualDeviceParameters.new(ids[1], 1e9, 0.0)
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

  # Find a labelled net by its label and an inner net through the netlist match. The layout nets
  # of the combined netlist keep the cluster ids of the extracted ones.
  lay_of = lambda { |nm| net_named(circ, nm) || (by_sch[nm] && circ.net_by_cluster_id(by_sch[nm].cluster_id)) }
  schematic_name = lambda { |n| (by_sch.find { |_, ln| ln.cluster_id == n.cluster_id } || [])[0] }

  # harden.s_qq: for each pair X/XB of the schematic, source/drain and capacitor Activ of X at
  # least harden.s_qq from any of XB
  activ_of = lambda { |n| [nsd, psdr, cap_anode].map { |lay| l2n.shapes_of_net(n, lay.data, true) }.inject(:+) }
  pairs = scirc.each_net.map(&:name).select { |n| scirc.net_by_name(n + "B") }.sort
  pairs.each do |x|
    xb = x + "B"
    found = [x, xb].map { |nm| lay_of.call(nm) }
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
    rx = activ_of.call(ox)
    rxb = activ_of.call(oxb)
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

# Power-clock nets: each rail as probed, and the nets that carry a PHI or PHIB label
rail_net = {}
rail_box.each { |name, rb| rail_net[name] = l2n.probe_net(metal2.data, RBA::DPoint.new(um(rb.center.x), um(rb.center.y))) }
rail_of_pin = pin_of.invert
clock_pins = [need("pin_phi"), need("pin_phib")]
clock_nets = (rail_net.values + [phi_net, phib_net]).compact.uniq { |n| n.cluster_id }
desc = lambda do |n|
  next "no net" if n.nil?
  name = rail_net.keys.find { |k| same_net(rail_net[k], n) }
  next "rail #{name} (#{pin_of[name]} in #{variant})" if name
  next n.name unless n.name.to_s.empty?
  (sch = schematic_name.call(n)) ? "#{sch} (unlabelled, by the match)" : "an unnamed net"
end
rail_for = lambda { |pin| "rail #{rail_of_pin[pin]} (#{pin} in a #{variant} cell)" }
at = lambda { |x| "at #{f3(x[:at].x)},#{f3(x[:at].y)} um" }
at_first = lambda { |xs, all| all.size == 1 ? at.call(xs[0]) : "(#{xs.size} of #{all.size} devices, first #{at.call(xs[0])})" }

# Device roles of the rule table: instance name to power-clock pin (latch) or node (capacitors)
def roles_of(s)
  s == "none" ? {} : Hash[s.split(",").map { |e| e.split(":", 2) }]
end

roles_key = need("roles")
latch = roles_of(need("latch"))
cap_roles = roles_of(need("capacitors"))
claimed = {}
if kind == "logic"
  written_devices or raise "isophase deck: a logic cell needs its schematic"
  rail_net.each { |name, rn| rn or violation("variants", Wd / 2, rail_box[name].center.y, "rail #{name}: no such net") }
end

# variants: in logic cells each diode of the schematic whose source is a power-clock pin sits on
# the rail that the variant puts that pin on, whichever stage it belongs to. A layout diode is tied
# to its schematic diode through its gate net, labelled or matched.
if kind == "logic"
  written_devices.each do |d|
    next if d[:cls] == cap_name
    gate, source, drain = d[:t]["G"], d[:t]["S"], d[:t]["D"]
    next unless gate == source || gate == drain
    pin = gate == drain ? source : drain
    next unless clock_pins.include?(pin)
    inner = lay_of.call(gate)
    if inner.nil?
      violation("variants", 0, 0, "#{d[:name]}, the #{d[:cls]} diode from #{gate} to #{pin}: #{gate} is neither labelled nor matched to a layout net, so its rail can't be judged")
      next
    end
    mine = devices.select { |x| x[:diode] && x[:cls] == d[:cls] && same_net(x[:t]["G"], inner) }
    if mine.empty?
      violation("variants", 0, 0, "#{d[:name]}: no #{d[:cls]} diode on #{gate} in the layout")
      next
    end
    want = rail_net[rail_of_pin[pin]]
    mine.each { |x| claimed[x[:dev].id] = :diode }
    side_of = lambda { |x| [x[:t]["S"], x[:t]["D"]].compact.find { |n| !same_net(n, inner) } }
    wrong = mine.reject { |x| same_net(side_of.call(x), want) }
    wrong.group_by { |x| (n = side_of.call(x)) ? n.cluster_id : -1 }.each_value do |xs|
      x = xs[0]
      violation("variants", x[:at].x, x[:at].y, "#{d[:name]}, the #{d[:cls]} diode on #{gate} #{at_first.call(xs, mine)}, sits on #{desc.call(side_of.call(x))}, not #{rail_for.call(pin)}")
    end
  end
end

# roles.latch: the gate of each latch device that the roles list sits on the rail of its pin in
# the variant. A layout device is tied to the listed one through its source and drain nets, and
# where the schematic holds other devices between those nets, through its gate as well.
if kind == "logic"
  latch.each do |name, pin|
    d = written_devices.find { |x| x[:name] == name }
    if d.nil? || d[:cls] == cap_name
      violation("roles.latch", 0, 0, "#{name} of #{roles_key}.latch is no MOS of the schematic")
      next
    end
    d[:t]["G"] == pin or violation("roles.latch", 0, 0, "the schematic puts the gate of #{name} on #{d[:t]['G']}, #{roles_key}.latch on #{pin}")
    ends = [d[:t]["S"], d[:t]["D"]]
    sd = ends.map { |nm| lay_of.call(nm) }
    if sd.any?(&:nil?)
      miss = ends.each_with_index.select { |nm, i| sd[i].nil? }.map(&:first)
      violation("roles.latch", 0, 0, "latch device #{name}: #{miss.join(', ')} neither labelled nor matched to a layout net, so its gate can't be judged")
      next
    end
    ids = lambda { |a, b| [a, b].map { |n| n ? n.cluster_id : -1 }.sort }
    others = written_devices.select { |s| s[:name] != name && s[:cls] == d[:cls] && [s[:t]["S"], s[:t]["D"]].sort == ends.sort && !latch.key?(s[:name]) }
    other_gates = others.map { |s| lay_of.call(s[:t]["G"]) }.compact
    mine = devices.select do |x|
      x[:cls] == d[:cls] && !x[:diode] && ids.call(x[:t]["S"], x[:t]["D"]) == ids.call(*sd) &&
        other_gates.none? { |og| same_net(og, x[:t]["G"]) }
    end
    if mine.empty?
      violation("roles.latch", 0, 0, "latch device #{name}: no #{d[:cls]} between #{ends.join(' and ')} in the layout")
      next
    end
    want = rail_net[rail_of_pin[pin]]
    mine.each { |x| claimed[x[:dev].id] = :latch }
    wrong = mine.reject { |x| same_net(x[:t]["G"], want) }
    wrong.group_by { |x| x[:t]["G"] ? x[:t]["G"].cluster_id : -1 }.each_value do |xs|
      x = xs[0]
      violation("roles.latch", x[:at].x, x[:at].y, "latch device #{name}, #{d[:cls]} #{at_first.call(xs, mine)}, has its gate on #{desc.call(x[:t]['G'])}, not #{rail_for.call(pin)}")
    end
  end
end

# PHI or PHIB on any other terminal: a power-clock net reaches only the diodes of its role
# (variants) and the listed latch gates (roles.latch). Report the devices of one class, terminal
# and net together, since fingers come as devices of their own.
if kind == "logic"
  found = []
  devices.each do |x|
    %w(S D G B).each do |tn|
      n = x[:t][tn]
      next unless clock_nets.any? { |c| same_net(c, n) }
      next if claimed[x[:dev].id] == :diode && tn != "B"
      next if claimed[x[:dev].id] == :latch && tn == "G"
      found << [x, tn == "D" ? "S" : tn, n]
    end
  end
  found.group_by { |x, tn, n| [x[:cls], tn, n.cluster_id] }.each_value do |group|
    xs = group.map(&:first).uniq
    x, tn, n = group[0]
    one = xs.size == 1
    where = one ? "#{x[:cls]} #{at.call(x)} has its" : "#{xs.size} #{x[:cls]} (first #{at.call(x)}) have their"
    are = one ? "is" : "are"
    if tn == "G"
      violation("roles.latch", x[:at].x, x[:at].y, "#{where} gate on #{desc.call(n)} and #{are} tied to no latch device that #{roles_key}.latch lists")
    else
      violation("variants", x[:at].x, x[:at].y, "#{where} #{tn == 'S' ? 'source or drain' : 'body'} on #{desc.call(n)} and #{are} tied to no diode that the schematic puts on a power-clock pin")
    end
  end
end

# roles.capacitors: each capacitor that the roles list joins its node, and nothing else, to the
# NWell tied to VDD, and no other capacitor is drawn or written
if written_devices
  vdd = need("vdd")

  # Schematic against the roles
  cap_roles.each do |name, node|
    d = written_devices.find { |x| x[:name] == name }
    if d.nil? || d[:cls] != cap_name
      violation("roles.capacitors", 0, 0, "#{name} of #{roles_key}.capacitors is no #{cap_name} of the schematic")
      next
    end
    d[:t]["A"] == node or violation("roles.capacitors", 0, 0, "the schematic joins the anode of #{name} to #{d[:t]['A']}, #{roles_key}.capacitors to #{node}")
    d[:t]["C"] == vdd or violation("roles.capacitors", 0, 0, "the schematic puts the cathode of #{name} on #{d[:t]['C']}, not #{vdd}")
  end
  written_devices.each do |d|
    next unless d[:cls] == cap_name && !cap_roles.key?(d[:name])
    violation("roles.capacitors", 0, 0, "#{cap_name} #{d[:name]} of the schematic is in no role of #{roles_key}.capacitors")
  end

  # Layout capacitors by the node on their anode
  nodes = cap_roles.values.uniq
  node_net = {}
  nodes.each do |node|
    node_net[node] = lay_of.call(node)
    node_net[node] or violation("roles.capacitors", 0, 0, "node #{node} of #{roles_key}.capacitors is neither labelled nor matched to a layout net")
  end
  on_node = Hash.new { |h, k| h[k] = [] }
  caps.each do |c|
    mine = nodes.select { |nd| same_net(node_net[nd], c[:t]["A"]) }
    if mine.empty?
      violation("roles.capacitors", c[:at].x, c[:at].y, "#{cap_name} #{at.call(c)} on #{desc.call(c[:t]['A'])} is no capacitor of #{roles_key}.capacitors")
      next
    end
    mine.each { |nd| on_node[nd] << c }
    k = c[:t]["C"]
    next if same_net(k, vdd_net)
    well = k.nil? ? "on no net" : (k.name.to_s.empty? ? "an NWell not tied to #{vdd}" : "on #{desc.call(k)}, not the NWell tied to #{vdd}")
    violation("roles.capacitors", c[:at].x, c[:at].y, "#{cap_name} #{at.call(c)} on #{mine.join('/')}: its cathode is #{well}")
  end

  # A second net on a node: another schematic net found on it by label or match, or more device
  # terminals than the schematic's node holds. Report a net once, however many nodes it joins.
  reported = {}
  nodes.each do |node|
    names = cap_roles.select { |_, v| v == node }.keys.join("/")
    a = node_net[node] or next
    if on_node[node].empty?
      violation("roles.capacitors", 0, 0, "#{names}: no #{cap_name} on #{node} in the layout")
      next
    end
    next if reported[a.cluster_id]
    reported[a.cluster_id] = true
    c0 = on_node[node][0]
    others = scirc.each_net.map(&:name).select { |nm| nm != node && same_net(lay_of.call(nm), a) }
    if !others.empty?
      violation("roles.capacitors", c0[:at].x, c0[:at].y, "#{names} joins #{node} to #{others.sort.join(', ')}")
      next
    end
    on_layout = terminal_kinds(lcirc.net_by_cluster_id(a.cluster_id))
    on_schematic = terminal_kinds(scirc.net_by_name(node))
    extra = on_layout.keys.select { |key| on_layout[key] > on_schematic[key] }.sort
    unless extra.empty?
      violation("roles.capacitors", c0[:at].x, c0[:at].y, "#{names} joins #{node} to a second net: #{extra.map { |key| "#{on_layout[key]} #{key}" }.join(', ')} on it, where the schematic's #{node} holds #{extra.map { |key| on_schematic[key] }.join(', ')}")
    end
  end
  note("capacitors #{caps.size}#{nodes.empty? ? '' : ': ' + nodes.map { |nd| "#{on_node[nd].size} on #{nd}" }.join(', ')}")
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
