* Write check, S and Q settling after the write wordline rises

* levels from the supply of this corner
meas tran supply find v(vdd) at=1n
let half = supply / 2
let one_level = 0.9 * supply
let zero_level = 0.1 * supply
let one_value = 1
let zero_value = 0

* first write wordline writes 1 over 0, the second 0 over 1
meas tran one_edge when v(wwl)=$&half rise=1
meas tran zero_edge when v(wwl)=$&half rise=2

* Time S and Q to their last crossing of 90 % (10 % for a 0) within 9 ns
* of the wordline rise, which keeps the second write inside the run's 32 ns.
* A node that ends the window on the wrong side is reported as an error and
* leaves the write figures unset.
let missing = 0
foreach kind one zero
  let edge = {$kind}_edge
  let stop = edge + 9n
  let threshold = {$kind}_level
  let wanted = {$kind}_value
  foreach node s q
    let arrival = 0
    meas tran arrival when v(xcell15.$node)=$&threshold cross=last from=$&edge to=$&stop
    meas tran level find v(xcell15.$node) at=$&stop
    if ((level gt threshold) eq wanted) and (arrival gt edge)
      let {$node}_{$kind} = arrival - edge
      print {$node}_{$kind}
    else
      echo "Error: $node did not settle to $kind within 9 ns of the wordline rise"
      let missing = missing + 1
    end
  end
end

* slower node of each write, and the worse write
if missing eq 0
  let write_one_ns = s_one * 1e9
  if q_one gt s_one
    let write_one_ns = q_one * 1e9
  end
  let write_zero_ns = s_zero * 1e9
  if q_zero gt s_zero
    let write_zero_ns = q_zero * 1e9
  end
  let write_ns = write_one_ns
  if write_zero_ns gt write_ns
    let write_ns = write_zero_ns
  end
end
print write_one_ns
print write_zero_ns
print write_ns
