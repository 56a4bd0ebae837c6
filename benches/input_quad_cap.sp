* input_quad drain capacitance match at 1 MHz
Xdut va vb dp dn tail 0 input_quad

* gates at the amplifier's input common mode
Vgate gate 0 0.64
Rva gate va 10k
Rvb gate vb 10k

* tail current, near the amplifier's
Itail tail 0 1.2u

* drains held at the cascode sources' level; each source also carries the ac test
Vdp dpsource 0 dc 0.8 ac 1
Rdp dpsource dp 10k
Vdn dnsource 0 dc 0.8 ac 0
Rdn dnsource dn 10k

.control
save v(dp) v(dn) v(tail) i(vdp) i(vdn)
op
let idp = -i(vdp)
let idn = -i(vdn)
let tail_v = v(tail)
echo "tail_v = $&tail_v"

* Only a biased quad gives a figure: both halves must carry their share of the tail.
if idp gt 0.3u and idn gt 0.3u and idp + idn gt 1.1u and tail_v gt 0.02
  ac lin 1 1meg 1meg
  let cap = imag(-i(vdp)/v(dp))/(2*pi*1e6)
  set cap_dp = "$&cap"

  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 1
  ac lin 1 1meg 1meg
  let cap = imag(-i(vdn)/v(dn))/(2*pi*1e6)
  set cap_dn = "$&cap"

  let cdp = $cap_dp
  let cdn = $cap_dn
  if cdp gt 1f and cdn gt 1f
    let cap_dp_ff = cdp*1e15
    let cap_dn_ff = cdn*1e15
    let cap_mismatch_pct = 100*abs(cdp - cdn)/((cdp + cdn)/2)
    echo "cap_dp_ff = $&cap_dp_ff"
    echo "cap_dn_ff = $&cap_dn_ff"
    echo "cap_mismatch_pct = $&cap_mismatch_pct"
  else
    echo "cap: a drain shows no capacitance, figure withheld"
  end
else
  echo "cap: the quad is not biased, figure withheld"
end
.endc
.end
