# Project rule deck for the MIM DAC array: what the kit deck does not check.
# Run: klayout -b -r dac_array_rules.drc -rd input=X.gds -rd report=X.lyrdb
#      [-rd neighbour=3.0] [-rd contact_gap=2.0] [-rd cc_tol=0.05]
# Rules
#   RING.a  every MIM lies inside a closed ptap (P+Activ) ring; Metal5 does not go beyond it
#   RING.b  no part of the ring is farther than contact_gap um from a contact
#   RING.c  the ring is covered by Metal1
#   DUMMY.a every core unit MIM (under the TOP plate) has a MIM neighbour within `neighbour` um
#           on each of its four sides (so the outermost core units all face dummies)
#   CC.a    the area centroid of each unit's MIM (net B<k>) is within cc_tol um of the array centre
#           (centre of the core MIM bounding box) in x and in y

source($input)
report("dac_array project rules", $report)
deep_mode = false
flat

neighbour = ($neighbour || "3.0").to_f
contact_gap = ($contact_gap || "2.0").to_f
cc_tol = ($cc_tol || "0.05").to_f

activ = input(1, 0)
psd = input(14, 0)
cont = input(6, 0)
metal1 = input(8, 0)
metal3 = input(30, 0)
via3 = input(49, 0)
metal4 = input(50, 0)
via4 = input(66, 0)
metal5 = input(67, 0)
mim = input(36, 0)
topmetal1 = input(126, 0)
m3_text = labels(30, 25)
tm1_text = labels(126, 25)

# --- guard ring ---
ptap = activ & psd
holes = ptap.holes
mim.not_inside(holes).output("RING.a", "MIM not inside a closed ptap guard ring")
ring = ptap.interacting(holes)
metal5.not_inside(holes.or(ring)).output("RING.a", "Metal5 outside the closed ptap guard ring")
ring.not(cont.sized(contact_gap.um)).output("RING.b",
  "guard ring farther than #{contact_gap} um from a contact")
ring.not(metal1).output("RING.c", "guard ring not covered by Metal1")

# --- dummies round the core ---
top_plate = topmetal1.interacting(tm1_text.texts("TOP"))
core = mim.overlapping(top_plate)
all_mim = mim.data
dbu = 1.0 / 1000.0
gap_d = (neighbour / source.layout.dbu).round
lonely = polygon_layer
core.data.each do |p|
  b = p.bbox
  qh = b.height / 4
  qw = b.width / 4
  [
    RBA::Box.new(b.right + 1, b.bottom + qh, b.right + gap_d, b.top - qh),
    RBA::Box.new(b.left - gap_d, b.bottom + qh, b.left - 1, b.top - qh),
    RBA::Box.new(b.left + qw, b.top + 1, b.right - qw, b.top + gap_d),
    RBA::Box.new(b.left + qw, b.bottom - gap_d, b.right - qw, b.bottom - 1),
  ].each do |probe|
    if (all_mim & RBA::Region.new(probe)).is_empty?
      lonely.data.insert(probe)
    end
  end
end
lonely.output("DUMMY.a", "core unit without a MIM neighbour within #{neighbour} um on this side")

# --- common centroid: units found by connectivity from each MIM to its B<k> label ---
connect(mim, metal5)
connect(metal5, via4)
connect(via4, metal4)
connect(metal4, via3)
connect(via3, metal3)
connect(metal3, m3_text)
nl = netlist
l2n = l2n_data
centre = nil
unless core.data.is_empty?
  cb = core.data.bbox
  centre = [(cb.left + cb.right) / 2.0, (cb.bottom + cb.top) / 2.0]
end
off_centre = polygon_layer
no_unit = true
nl.each_circuit do |c|
  next unless c.name.upcase == source.cell_name.upcase
  c.each_net do |n|
    next unless n.name && n.name =~ /^B\d+$/
    shapes = l2n.shapes_of_net(n, mim.data, true)
    next if shapes.is_empty?
    no_unit = false
    a = 0.0
    sx = 0.0
    sy = 0.0
    shapes.each do |p|
      ar = p.area.to_f
      bc = p.bbox.center
      a += ar
      sx += ar * bc.x
      sy += ar * bc.y
    end
    dx = (sx / a - centre[0]) * source.layout.dbu
    dy = (sy / a - centre[1]) * source.layout.dbu
    if dx.abs > cc_tol || dy.abs > cc_tol
      shapes.each { |p| off_centre.data.insert(p) }
      log("CC.a #{n.name}: centroid off by (#{'%.3f' % dx}, #{'%.3f' % dy}) um")
    end
  end
end
off_centre.output("CC.a", "unit centroid more than #{cc_tol} um from the array centre")
if no_unit
  mim.output("CC.a", "no unit net B<k> reaches a MIM: centroid rule cannot be checked")
end
