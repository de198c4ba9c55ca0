* gaibias trim-code search, shared by the benches that run at the trimmed
* code. The including deck ends its first .control block after its working
* operating point, includes this file, and goes on in a second .control
* block with $trimmed set. A deck whose supply already sits at 1.8 V and
* must keep its own source sets keep_supply first.

* Search the code at 27 C and 1.8 V by bisection, since the mean current of
* out0 to out7 (read through vs0 to vs7) rises with the code. low ends on
* the last code at or below 10 uA and high on the first above it, -1 and 16
* standing for the ends of the range.
.control
set low = -1
set high = 16
set low_error = 1e9
set high_error = 1e9
let span = 17
while span gt 1
  let middle = floor(($low + $high) / 2)
  set middle_text = "$&middle"
  alterparam code=$middle_text
  reset
  option temp=27
  if $?keep_supply eq 0
    alter vsupply dc=1.8
  end
  op
  let mean = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) * 1e6 / 8
  let error = abs(mean - 10)
  if mean gt 10
    set high = $middle_text
    set high_error = "$&error"
  else
    set low = $middle_text
    set low_error = "$&error"
  end
  let span = $high - $low
end

* take the nearer of the two codes, the lower one on a tie
set trimmed = $low
if $high_error lt $low_error
  set trimmed = $high
end
echo "trim_code = $trimmed"
.endc
