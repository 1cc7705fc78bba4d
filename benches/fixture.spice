* Rubiqa testbench fixture
.include $ROOT/spice/rubiqa.spice
.include $ROOT/benches/code_drivers.spice

* Start Newton from the typical operating point, since the first solve from
* zero can fail on the HBT thermal network at the fast corners
.include $ROOT/build/benches/nodeset.spice

xdut rf_in out_p out_n vcc 0 iref i_sign i_mag2 i_mag1 i_mag0 q_sign q_mag2 q_mag1 q_mag0 rubiqa
