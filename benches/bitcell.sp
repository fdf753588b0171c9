* bitcell read and write margins

* Supplies, and every wordline and bitline of the tile at vdd
vdd vdd 0 {vdd}
vss vss 0 0
vwla wla 0 {vdd}
vwlb wlb 0 {vdd}
vbla bla 0 {vdd}
vblab bla_b 0 {vdd}
vblbb blb_b 0 {vdd}
vblb blb 0 {vdd}
xdut bla bla_b blb_b blb vdd vdd vdd vdd wla wlb vdd vss bitcell_tile_small

* Sweep the butterfly along u, the axis turned by 45 degrees. With force on, a 1 kS
* current source holds q at sqrt(2) u + qb (mode 1) or qb at q - sqrt(2) u (mode 0).
vu u 0 0
vmode mode 0 0
vforce force 0 1
bforceq 0 xdut.xcell_r0_c0_q i = v(force) * v(mode) * 1000 * (1.4142135623730951 * v(u) + v(xdut.xcell_r0_c0_qb) - v(xdut.xcell_r0_c0_q))
bforceqb 0 xdut.xcell_r0_c0_qb i = v(force) * (1 - v(mode)) * 1000 * (v(xdut.xcell_r0_c0_q) - 1.4142135623730951 * v(u) - v(xdut.xcell_r0_c0_qb))

* Start each write from the stored value that hold sets
.param hold = 1
.nodeset v(xdut.xcell_r0_c0_q)={vdd * hold} v(xdut.xcell_r0_c0_qb)={vdd * (1 - hold)}

.control
* Read the supply and set the sweep's reach
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let supply = $supply
let half = supply / 2
let reach = supply / sqrt(2)
let low = -reach
set reach = "$&reach"
set low = "$&low"

* Trace the curve with qb forced (mode 0) and then the one with q forced (mode 1) on the
* same points of u, and take their distance along the diagonal where both forced nodes lie
* between the rails. A 50 mV sweep finds where each lobe is widest, and a 10 mV sweep of
* 100 mV about that point finds the width. The distance is flat about its peak, so 5 mV
* off the peak costs well under 0.1 mV.
dc vu $low $reach 50e-3 vmode 0 1 1
let along = (v(xdut.xcell_r0_c0_q) + v(xdut.xcell_r0_c0_qb)) / sqrt(2)
let points = length(along) / 2
let apart = along[points, 2 * points - 1] - along[0, points - 1]
let inside = (v(xdut.xcell_r0_c0_qb)[0, points - 1] ge 0) * (v(xdut.xcell_r0_c0_qb)[0, points - 1] le supply)
let inside = inside * (v(xdut.xcell_r0_c0_q)[points, 2 * points - 1] ge 0) * (v(xdut.xcell_r0_c0_q)[points, 2 * points - 1] le supply)
let swing_q = vecmax(v(xdut.xcell_r0_c0_q)[0, points - 1]) - vecmin(v(xdut.xcell_r0_c0_q)[0, points - 1])
let swing_qb = vecmax(v(xdut.xcell_r0_c0_qb)[points, 2 * points - 1]) - vecmin(v(xdut.xcell_r0_c0_qb)[points, 2 * points - 1])
if (swing_q lt 0.1 * supply) + (swing_qb lt 0.1 * supply)
  echo "bitcell: the storage nodes do not follow each other, so they are not the cell's"
  quit 1
end
let apart_one = apart * inside - (1 - inside) * supply
let apart_two = -apart * inside - (1 - inside) * supply
let widest_one = low + 50e-3 * vecmax((apart_one eq vecmax(apart_one)) * vector(points))
let widest_two = low + 50e-3 * vecmax((apart_two eq vecmax(apart_two)) * vector(points))
set widest_one = "$&widest_one"
set widest_two = "$&widest_two"
setplot const
let lobe = vector(2)
let index = 0
while index lt 2
  if index eq 0
    let centre = $widest_one
  else
    let centre = $widest_two
  end
  let first = centre - 50e-3
  let last = centre + 50e-3
  dc vu $&first $&last 10e-3 vmode 0 1 1
  let along = (v(xdut.xcell_r0_c0_q) + v(xdut.xcell_r0_c0_qb)) / sqrt(2)
  let points = length(along) / 2
  let apart = along[points, 2 * points - 1] - along[0, points - 1]
  let inside = (v(xdut.xcell_r0_c0_qb)[0, points - 1] ge 0) * (v(xdut.xcell_r0_c0_qb)[0, points - 1] le supply)
  let inside = inside * (v(xdut.xcell_r0_c0_q)[points, 2 * points - 1] ge 0) * (v(xdut.xcell_r0_c0_q)[points, 2 * points - 1] le supply)
  if index eq 1
    let apart = -apart
  end
  let width = vecmax(apart * inside - (1 - inside) * supply) / sqrt(2)
  set width = "$&width"
  setplot const
  let lobe[index] = $width
  let centre_mv = centre * 1000
  let width_mv = $width * 1000
  echo "bitcell: the lobe about u = $&centre_mv mV is $&width_mv mV wide"
  let index = index + 1
end

* Keep the smaller lobe's square. A lobe that has vanished gives 0.
let read_snm = vecmin(lobe)
if read_snm lt 0
  let read_snm = 0
end
let read_snm_mv = 1000 * read_snm
echo "read_snm_mv = $&read_snm_mv"
alter vforce dc = 0

* Write each stored value through each port: pull one bitline below vdd with that port's
* wordline on and the other port's off, and find the highest bitline voltage at which the
* stored node falls through half the supply. The cases that write a stored 1 come first,
* so one reset changes the start for the other two.
setplot const
let least = supply
let case = 0
while case lt 4
  let value = 1 - floor(case / 2)
  let port_b = case % 2
  if case eq 2
    alterparam hold = 0
    reset
  end
  alter vforce dc = 0
  alter vwla dc = $supply
  alter vwlb dc = $supply
  if port_b
    alter vwla dc = 0
  else
    alter vwlb dc = 0
  end

  * Bisect the pulled bitline between 0 and vdd in ten halvings. Each point is an
  * operating point that starts from the stored value, so the cell keeps it wherever that
  * value is still stable.
  let high = supply
  let low = 0
  let step = 0
  while step lt 10
    let level = (low + high) / 2
    if port_b
      if value
        alter vblb dc = $&level
      else
        alter vblbb dc = $&level
      end
    else
      if value
        alter vbla dc = $&level
      else
        alter vblab dc = $&level
      end
    end
    op
    if value
      let stays = v(xdut.xcell_r0_c0_q) gt half
    else
      let stays = v(xdut.xcell_r0_c0_qb) gt half
    end
    set stays = "$&stays"
    setplot const
    destroy all
    if $stays
      let high = level
    else
      let low = level
    end
    let step = step + 1
  end
  if low eq 0
    echo "bitcell: case $&case never flips, even with the bitline at 0 V"
    quit 1
  end
  alter vbla dc = $supply
  alter vblab dc = $supply
  alter vblb dc = $supply
  alter vblbb dc = $supply
  let margin = (low + high) / 2
  let margin_mv = margin * 1000
  echo "bitcell: write case $&case, port b $&port_b, stored $&value, flips below $&margin_mv mV"
  if margin lt least
    let least = margin
  end
  setplot const
  let case = case + 1
end
let write_margin_mv = least * 1000
echo "write_margin_mv = $&write_margin_mv"
quit 0
.endc
.end
