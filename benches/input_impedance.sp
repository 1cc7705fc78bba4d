VGA input impedance against code at 60 GHz
.include $ROOT/benches/code_drivers.spice
.include $ROOT/benches/codes_dc.spice
.include $ROOT/benches/block.spice
.include $ROOT/build/benches/nodeset_block.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
vport_in i_p i_n dc 0 ac 1 portnum 1 z0 100
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
* differential input of the I VGA at the codes of the nominal states, Q at code 0
foreach code 0 3 5 6 7
  let k = $code + 7
  .include $ROOT/benches/law.ctl
  sp lin 1 60G 60G
  let z = 100 * (1 + S_1_1) / (1 - S_1_1)
  let zin_re_{$code} = real(z)
  let zin_im_{$code} = imag(z)
  print zin_re_{$code} zin_im_{$code}
end
.endc
.end
