* ----------------------------------------------------------------------
* cold_inverter.sp  Inverter delay at ss 3.00 V, hot against cold
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_ss
.include ../../../build/extracted/idsel_inv_1.spice

* slew from 20 % to 80 % of the swing; the straight ramp runs from rail to rail in slew / 0.6
.param slew = 3n
.param load = 1f

Vdd vdd 0 3.0
Va  a   0 pwl(0 0 1n 0 '1n+slew/0.6' 3.0 20n 3.0 '20n+slew/0.6' 0)
X1  a   y vdd 0 idsel_inv_1
C1  y   0 'load'

.tran 5p 40n

.control
set num_threads = 1
foreach temperature 125 -40
  foreach slew 3n 20p
    foreach load 1f 250f
      alterparam slew = $slew
      alterparam load = $load
      reset
      option temp = $temperature
      run
      meas tran fall trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
      meas tran rise trig v(a) val=1.5 fall=1 targ v(y) val=1.5 rise=1
      echo "temp $temperature  slew $slew  load $load  fall $&fall  rise $&rise"
      destroy all
    end
  end
end
.endc

.end
