* darter_quad saturation margins of the common-mode loops and the followers, nodes at vcm +/-0.12 V
.param rsel=1
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
* A DC input of 0.24 V puts every node side 0.12 V off vcm.
vin vdiff 0 dc 0.24

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.12 v(xdut.n1n)=0.88 v(xdut.n2p)=1.12 v(xdut.n2n)=0.88 v(outp)=1.12 v(outn)=0.88

.control
set num_threads=1
op
echo node1 $&v(xdut.n1p) $&v(xdut.n1n) node3 $&v(outp) $&v(outn)

* Margin is |vds| - |vdsat| of each saturated device, in mV. In a series stack the drain-side
* device is listed, since the other one is in triode by design.
let worst_margin_mv = 1e6
foreach cell xcm1 xcm2 xcm3
  foreach device xap xam xbp xbm xtp1 xtn1
    let margin = 1e3*(abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo margin_mv $cell $device $&margin
    if margin < worst_margin_mv
      let worst_margin_mv = margin
    end
  end
  foreach device xsf1 xsd xso1
    let margin = 1e3*(abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo margin_mv $cell $device $&margin
    if margin < worst_margin_mv
      let worst_margin_mv = margin
    end
  end
end
foreach cell xin1 xt1 xg21 xg23 xt3
  foreach device xfp xfn
    let margin = 1e3*(abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo margin_mv $cell $device $&margin
    if margin < worst_margin_mv
      let worst_margin_mv = margin
    end
  end
  foreach device xlp1 xln1 xspc xsnc xmpc xmnc
    let margin = 1e3*(abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo margin_mv $cell $device $&margin
    if margin < worst_margin_mv
      let worst_margin_mv = margin
    end
  end
  * shunt and mirror are pfet_01v8
  foreach device xsp1 xsn1 xmp1 xmn1
    let margin = 1e3*(abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo margin_mv $cell $device $&margin
    if margin < worst_margin_mv
      let worst_margin_mv = margin
    end
  end
  foreach device xop xon xop1 xon1
    let margin = 1e3*(abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo margin_mv $cell $device $&margin
    if margin < worst_margin_mv
      let worst_margin_mv = margin
    end
  end
end
print worst_margin_mv
.endc
.end
