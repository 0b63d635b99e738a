Comparator regeneration at the instant of peak latch gm, one decision of the schematic
.lib cornerMOSlv.lib mos_ss
.include ../build/netlist/comparator.spice
.temp -40
.param vdd=1.08 vcm={vdd/2} overdrive={vdd/512}
.csparam supply={vdd}
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 20n 40n)
vinp inp 0 {vcm+overdrive/2}
vinn inn 0 {vcm-overdrive/2}
xdut vdd 0 clk inp inn outp outn comparator
c1 outp 0 5f
c2 outn 0 5f
* the SR latch starts in the other state, so OUTP has to rise
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
* the seven devices on sa_n: drains of latch_np, latch_pp and reset_n, gates of latch_nn,
* latch_pn, buf1_n_n and buf1_n_p
save clk outp outn xdut.sa_n xdut.sa_p
save @n.xdut.xmlatch_np.nsg13_lv_nmos[gm] @n.xdut.xmlatch_nn.nsg13_lv_nmos[gm]
save @n.xdut.xmlatch_np.nsg13_lv_nmos[cdd] @n.xdut.xmlatch_np.nsg13_lv_nmos[cgdol] @n.xdut.xmlatch_np.nsg13_lv_nmos[cjd] @n.xdut.xmlatch_np.nsg13_lv_nmos[cgd]
save @n.xdut.xmlatch_pp.nsg13_lv_pmos[cdd] @n.xdut.xmlatch_pp.nsg13_lv_pmos[cgdol] @n.xdut.xmlatch_pp.nsg13_lv_pmos[cjd] @n.xdut.xmlatch_pp.nsg13_lv_pmos[cgd]
save @n.xdut.xmreset_n.nsg13_lv_pmos[cdd] @n.xdut.xmreset_n.nsg13_lv_pmos[cgdol] @n.xdut.xmreset_n.nsg13_lv_pmos[cjd]
save @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgg] @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgsol] @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgdol] @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgd]
save @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgg] @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgsol] @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgdol] @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgd]
save @n.xdut.xmbuf1_n_n.nsg13_lv_nmos[cgg] @n.xdut.xmbuf1_n_n.nsg13_lv_nmos[cgsol] @n.xdut.xmbuf1_n_n.nsg13_lv_nmos[cgdol]
save @n.xdut.xmbuf1_n_p.nsg13_lv_pmos[cgg] @n.xdut.xmbuf1_n_p.nsg13_lv_pmos[cgsol] @n.xdut.xmbuf1_n_p.nsg13_lv_pmos[cgdol]
tran 2p 10n

let half = supply/2
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_out when v(outp)=$&half rise=1
let decision_ns = 1e9*(t_out - t_clk)
print decision_ns

* peak of the mean latch NMOS gm after the clock edge
let gm_latch = (@n.xdut.xmlatch_np.nsg13_lv_nmos[gm] + @n.xdut.xmlatch_nn.nsg13_lv_nmos[gm])/2
let n = length(time)
let i = 0
let peak = 0
let k = 0
while i < n
  if time[i] gt t_clk
    if gm_latch[i] gt peak
      let peak = gm_latch[i]
      let k = i
    end
  end
  let i = i + 1
end
let t_peak = time[k]
let integration_ns = 1e9*(t_peak - t_clk)
let gm_us = 1e6*peak
let gm_np_us = 1e6*@n.xdut.xmlatch_np.nsg13_lv_nmos[gm][k]
let gm_nn_us = 1e6*@n.xdut.xmlatch_nn.nsg13_lv_nmos[gm][k]
let sa_n_v = v(xdut.sa_n)[k]
let dv0_mv = 1e3*(v(xdut.sa_p)[k] - v(xdut.sa_n)[k])

* capacitance of sa_n at that instant: every device terminal on the node, then the
* gate-drain coupling of the four cross-coupled devices once more, because sa_p moves opposite
let c_drain = @n.xdut.xmlatch_np.nsg13_lv_nmos[cdd][k] + @n.xdut.xmlatch_np.nsg13_lv_nmos[cgdol][k] + @n.xdut.xmlatch_np.nsg13_lv_nmos[cjd][k]
let c_drain = c_drain + @n.xdut.xmlatch_pp.nsg13_lv_pmos[cdd][k] + @n.xdut.xmlatch_pp.nsg13_lv_pmos[cgdol][k] + @n.xdut.xmlatch_pp.nsg13_lv_pmos[cjd][k]
let c_drain = c_drain + @n.xdut.xmreset_n.nsg13_lv_pmos[cdd][k] + @n.xdut.xmreset_n.nsg13_lv_pmos[cgdol][k] + @n.xdut.xmreset_n.nsg13_lv_pmos[cjd][k]
let c_gate = @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgg][k] + @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgsol][k] + @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgdol][k]
let c_gate = c_gate + @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgg][k] + @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgsol][k] + @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgdol][k]
let c_gate = c_gate + @n.xdut.xmbuf1_n_n.nsg13_lv_nmos[cgg][k] + @n.xdut.xmbuf1_n_n.nsg13_lv_nmos[cgsol][k] + @n.xdut.xmbuf1_n_n.nsg13_lv_nmos[cgdol][k]
let c_gate = c_gate + @n.xdut.xmbuf1_n_p.nsg13_lv_pmos[cgg][k] + @n.xdut.xmbuf1_n_p.nsg13_lv_pmos[cgsol][k] + @n.xdut.xmbuf1_n_p.nsg13_lv_pmos[cgdol][k]
let c_cross = @n.xdut.xmlatch_np.nsg13_lv_nmos[cgd][k] + @n.xdut.xmlatch_np.nsg13_lv_nmos[cgdol][k]
let c_cross = c_cross + @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgd][k] + @n.xdut.xmlatch_nn.nsg13_lv_nmos[cgdol][k]
let c_cross = c_cross + @n.xdut.xmlatch_pp.nsg13_lv_pmos[cgd][k] + @n.xdut.xmlatch_pp.nsg13_lv_pmos[cgdol][k]
let c_cross = c_cross + @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgd][k] + @n.xdut.xmlatch_pn.nsg13_lv_pmos[cgdol][k]
let c_self_ff = 1e15*(c_drain + c_gate)
let c_cross_ff = 1e15*c_cross
let c_ff = c_self_ff + c_cross_ff
let tau_ps = 1e3*c_ff/gm_us

* regeneration from dv0 to half the supply, then the gates from there to OUTP at 50 %
let regeneration_ns = 1e-3*tau_ps*ln(1e3*supply/2/dv0_mv)
let delta = v(xdut.sa_p) - v(xdut.sa_n)
meas tran t_apart when delta=$&half rise=1
let gates_ns = 1e9*(t_out - t_apart)
let estimate_ns = integration_ns + regeneration_ns + gates_ns
print integration_ns gm_np_us gm_nn_us gm_us sa_n_v dv0_mv
print c_self_ff c_cross_ff c_ff tau_ps regeneration_ns gates_ns estimate_ns
.endc
.end
