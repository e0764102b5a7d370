* wavetherm saturation margins of the bias circuit
.include $ROOT/cells/wt_core.spice
.include $ROOT/cells/wt_opamp_ptat.spice
.include $ROOT/cells/wt_opamp_vbe.spice
.include $ROOT/cells/wt_mirror.spice
.include $ROOT/cells/wt_startup.spice
.include $ROOT/cells/wt_steer.spice
.include $ROOT/cells/wt_ramp.spice
.include $ROOT/cells/wt_comparator.spice
.include $ROOT/cells/wt_control.spice
.include $ROOT/cells/wavetherm.spice

* supplies and the highest threshold
VDD VDD 0 {vdd}
VTHS VTHS 0 1.1
RTH VTHS VTH 10k

* bias core steering into a ramp held at one end of its swing
* Both loops are opened for AC only, so the operating point is the closed-loop one.
.param phase=0 ramp=1.1
XBIAS VDD 0 G1O G1 G2O G2 IP IV ICMP READY wt_bias
VPR1 G1O G1 DC 0 AC 1
VPR2 G2O G2 DC 0 AC 1
VPH PH 0 {phase*vdd}
VPHB PHB 0 {(1-phase)*vdd}
XSTEER VDD 0 IP IV PH PHB RAMP DUMP wt_steer
VRAMP RAMP 0 {ramp}
XCMP VDD 0 RAMP VTH ICMP CMP wt_comparator
CCMP CMP 0 20f

.control
* Run the operating point's transient fallback for 200 us, because its default 10 us leaves
* the bias loops unsettled.
optran 1 1 1 100n 200u 0
* preset every result, so that one never computed is never printed
let units = 1e3
let vbe_units = 1e3
let cascodes = 1e3
let tails = 1e3
let drivers = 1e3
let ip_change_pct = -1
let iv_change_pct = -1
let low_current = 0
let unit_gm_over_id = -1
let vbe_device_gm_over_id = -1
let vbe_unit_gm_over_id = -1
let load_gm_ratio = -1
let load_gm_ratio_vbe = -1
let load1_share = 0
let load2_share = 0
let vbe_gm = 0
let vbe_id = 0
let vbe_degeneration = 0
let points = 0
let unregulated = 0

* sweep temperature, phase and ramp end
* 999 stands for the corner's own temperature, which reset restores.
foreach temperature 999 -40 125
  foreach half 0 1
    foreach level 0 1.1
      alterparam phase = $half
      alterparam ramp = $level
      reset
      * Reach -40 and 125 C by a temperature sweep from 27 C, because on the extracted core
      * a fresh operating point at -40 C fails at tt.
      if $temperature < 900
        if $temperature < 27
          dc temp 27 $temperature -5
        else
          dc temp 27 $temperature 5
        end
        let last = length(v(xbias.a)) - 1
        let node_a = v(xbias.a)[last]
        let node_b = v(xbias.b)[last]
        let node_r2t = v(xbias.r2t)[last]
        let node_ready = v(ready)[last]
        let node_vdd = v(vdd)[last]
        let ramp_current = abs(i(vramp)[last])
      else
        op
        let node_a = v(xbias.a)
        let node_b = v(xbias.b)
        let node_r2t = v(xbias.r2t)
        let node_ready = v(ready)
        let node_vdd = v(vdd)
        let ramp_current = abs(i(vramp))
      end
      let points = points + 1

      * count a point whose loops are not regulated or whose start-up has not finished
      if abs(node_a - node_b) > 1e-3 | abs(node_r2t - node_a) > 1e-3 | node_ready < 0.5 * node_vdd
        let unregulated = unregulated + 1
      end

      * margins of each group
      foreach device xma1 xma2 xma3 xma4 xma5 xma6 xma7 xma8 xma9 xma10 xma11 xma12 xma13 xma14 xma15 xma16 xmb1 xmb2 xmp1 xmn1
        let margin = @n.xbias.xmir.{$device}.nsg13_hv_pmos[vds] - @n.xbias.xmir.{$device}.nsg13_hv_pmos[vdss]
        if margin < units
          let units = margin
        end
      end
      foreach device xmv1 xmv2 xmv3 xmv4 xmv5 xmv6 xmvc
        let margin = @n.xbias.xmir.{$device}.nsg13_hv_pmos[vds] - @n.xbias.xmir.{$device}.nsg13_hv_pmos[vdss]
        if margin < vbe_units
          let vbe_units = margin
        end
      end
      foreach device xmca xmcb xmcp xmcv xmcvc xmcn
        let margin = @n.xbias.xmir.{$device}.nsg13_hv_pmos[vds] - @n.xbias.xmir.{$device}.nsg13_hv_pmos[vdss]
        if margin < cascodes
          let cascodes = margin
        end
      end
      foreach device xop1.xmt1 xop1.xmt2 xop2.xmt1 xop2.xmt2
        let margin = @n.xbias.{$device}.nsg13_hv_pmos[vds] - @n.xbias.{$device}.nsg13_hv_pmos[vdss]
        if margin < tails
          let tails = margin
        end
      end
      foreach device xop1.xms xop2.xmg
        let margin = @n.xbias.{$device}.nsg13_hv_nmos[vds] - @n.xbias.{$device}.nsg13_hv_nmos[vdss]
        if margin < drivers
          let drivers = margin
        end
      end

      * steered current change between the ramp ends, IP in the PTAT half and IV in the other
      if $level < 0.5
        let low_current = ramp_current
      else
        let change = 100 * abs(ramp_current - low_current) / low_current
        if $half < 0.5
          if change > ip_change_pct
            let ip_change_pct = change
          end
        else
          if change > iv_change_pct
            let iv_change_pct = change
          end
        end
      end
    end
  end
end

* operating point at the corner with the ramp at its top
alterparam phase = 0
alterparam ramp = 1.1
reset
op
let unit_gm_over_id = @n.xbias.xmir.xmp1.nsg13_hv_pmos[gm] / @n.xbias.xmir.xmp1.nsg13_hv_pmos[ids]
let vbe_gm = @n.xbias.xmir.xmvc.nsg13_hv_pmos[gm]
let vbe_id = @n.xbias.xmir.xmvc.nsg13_hv_pmos[ids]
let vbe_degeneration = (v(vdd) - v(xbias.xmir.svc)) / vbe_id
let vbe_device_gm_over_id = vbe_gm / vbe_id
let vbe_unit_gm_over_id = vbe_gm / (1 + (vbe_gm + @n.xbias.xmir.xmvc.nsg13_hv_pmos[gmb]) * vbe_degeneration) / vbe_id
let load1_gm = @n.xbias.xop1.xmlx.nsg13_hv_nmos[gm]
let load1_share = load1_gm / (load1_gm + @n.xbias.xop1.xmlx.nsg13_hv_nmos[gds])
let load2_gm = @n.xbias.xop2.xmlx.nsg13_hv_nmos[gm]
let load2_share = load2_gm / (load2_gm + @n.xbias.xop2.xmlx.nsg13_hv_nmos[gds])

* pair gm from the node voltages at 1 Hz
* The pair sits in the drawn core, whose devices are renamed in its extracted netlist. Its
* drain current is the load diode's, so gm(load)/gm(pair) is v_SG(pair)/v(drain) scaled by
* the load's gm share of its conductance. Op-amp 2's inputs are crossed, so its load diode
* sits on D2Y, under the pair device whose gate is R2T.
ac lin 1 1 1
let load_gm_ratio = load1_share * real((v(xbias.t1) - v(xbias.a)) / v(xbias.d1x))
let load_gm_ratio_vbe = load2_share * real((v(xbias.t2) - v(xbias.r2t)) / v(xbias.d2y))

* print only what was computed on regulated points
let margin_units_mv = 1e3 * units
let margin_vbe_units_mv = 1e3 * vbe_units
let margin_cascodes_mv = 1e3 * cascodes
let margin_tails_mv = 1e3 * tails
let margin_drivers_mv = 1e3 * drivers
let margin_mv = margin_units_mv
if margin_vbe_units_mv < margin_mv
  let margin_mv = margin_vbe_units_mv
end
if margin_cascodes_mv < margin_mv
  let margin_mv = margin_cascodes_mv
end
if margin_tails_mv < margin_mv
  let margin_mv = margin_tails_mv
end
if margin_drivers_mv < margin_mv
  let margin_mv = margin_drivers_mv
end
if points = 12 & unregulated = 0 & units < 1e2 & vbe_units < 1e2 & cascodes < 1e2 & tails < 1e2 & drivers < 1e2 & ip_change_pct >= 0 & iv_change_pct >= 0 & unit_gm_over_id > 0 & vbe_unit_gm_over_id > 0 & load_gm_ratio > 0 & load_gm_ratio_vbe > 0
  print margin_mv margin_units_mv margin_vbe_units_mv margin_cascodes_mv margin_tails_mv margin_drivers_mv
  print ip_change_pct iv_change_pct
  print unit_gm_over_id vbe_device_gm_over_id vbe_unit_gm_over_id load_gm_ratio load_gm_ratio_vbe
else
  echo headroom: $&unregulated of $&points points unregulated or a margin not computed, no figures
end
.endc
.end
