* ------------------------------------------------------------------------
* gain_static.inc  gain pin held, and the select it has loaded
* ------------------------------------------------------------------------
.include $ROOT/benches/gain_pin.inc

* A static bench has no clock edge to load the select. A 1 kOhm pull on the select
* register's latch node sets it to the state that the pin would have loaded, and carries no
* current once the latch holds that state. Nodesets were lost in gmin stepping.
.include $ROOT/build/bench/select_preset.inc
