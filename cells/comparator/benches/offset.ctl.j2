* offset by bisection of vd = v(inp) - v(inn) in [{{ -span }}, {{ span }}] V, {{ steps }} steps:
* resolution {{ 2 * span / 2 ** steps }} V. Loop state in `set` variables (they survive plot changes).
set os_lo = {{ -span }}
set os_hi = {{ span }}
set os_i = 0
dowhile $os_i < {{ steps }}
  let os_mid = ($os_lo + $os_hi) / 2
  let os_p = {{ vcm }} + os_mid / 2
  let os_n = {{ vcm }} - os_mid / 2
  alter vinp dc = os_p
  alter vinn dc = os_n
  set os_m = "$&os_mid"
  tran {{ step }} {{ t_stop }}
  let os_dec = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  if os_dec > 0
    set os_hi = "$os_m"
  else
    set os_lo = "$os_m"
  end
  let os_next = $os_i + 1
  set os_i = "$&os_next"
end
let offset = ($os_lo + $os_hi) / 2
echo "offset = $&offset"
