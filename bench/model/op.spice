* Loop model: the regulator's operating point at the light and full loads

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply and enable, en high
Vlogic dvdd 0 {dvdd}
Venable enable_drive 0 {dvdd}
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout vcp atarail

* Load block
Iload vout 0 0.5m
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block, 0.5 mA
Rload_cp vcp 0 3.6k
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
foreach amps 0.5m 10m
  alter Iload dc = $amps
  if $amps < 5m
    set file = op_light.txt
  else
    set file = op_full.txt
  end
  op
  let gate_v = v(xreg.xregulator.gate)
  let core_v = v(xreg.xregulator.vout_core)
  let out_v = v(vout)
  let fb_v = v(xreg.fb)
  let vcasc_v = v(xreg.xregulator.vcasc)
  let vref_v = v(vref)
  print gate_v core_v out_v fb_v vcasc_v vref_v > $file
end
.endc
.end
