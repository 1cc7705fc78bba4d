* Rubiqa testbench fixture
.include $ROOT/spice/rubiqa.spice
.include $ROOT/benches/code_drivers.spice

* Start Newton from the operating point of the same state and corner, since a
* solve from zero or from another corner drives the HBT thermal network to NaN
.include $ROOT/build/benches/nodeset.spice

xdut rf_in out_p out_n vcc 0 iref i_sign i_mag2 i_mag1 i_mag0 q_sign q_mag2 q_mag1 q_mag0 rubiqa
