* Pattern check, bit errors and slowest Q settling

* threshold from the supply of this corner
meas tran supply find v(vdd) at=2n
let half = supply / 2

* expected words of the four reads, bit 0 first
compose expect values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+ 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
+ 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1

* check that every output was simulated
let missing = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wave = 0
  let wave = v(q$bit)
  if length(wave) lt 2
    echo "Error: q$bit has no waveform"
    let missing = missing + 1
  end
end

* compare every bit 15 ns after each read edge, after its latch has closed
let errors = 0
let slowest = 0
let read = 0
while read lt 4
  let count = read + 5
  meas tran edge when v(clk)=$&half rise=$&count
  let sample = edge + 15n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = 16 * read + $bit
    meas tran level find v(q$bit) at=$&sample
    let value = level gt half
    if value ne expect[$&index]
      let errors = errors + 1
    end
    let settle = -1
    meas tran settle when v(q$bit)=$&half cross=last from=$&edge to=$&sample
    if settle - edge gt slowest
      let slowest = settle - edge
    end
  end
  let read = read + 1
end

if missing eq 0
  let settle_ns = slowest * 1e9
  print errors settle_ns
else
  echo "Error: the pattern figures are not set, $&missing outputs have no waveform"
end
