impergap noise: VREF noise density and its rms in two bands
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 10
vrange range_source 0 dc {range_sel*vdd}
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
* The operating point holds the register in reset, which selects the mid code as after release.
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=12u
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input
* The noise analysis takes this open source as its input, so the input-referred noise over the
* output noise is the output impedance of VREF, from which the output pole is read.
iprobe 0 vref dc 0 ac 1
* starting state of the transient that finds the operating point, with the bias diode near its level
.nodeset v(xdut.xcore.na)=0.75 v(xdut.xcore.nb)=0.75 v(xdut.xcore.eb)=0.70 v(xdut.xcore.nraw)=0.65 v(xdut.xcore.nbias)=0.65
.csparam range_sel = {range_sel}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Twenty points a decade move neither integral by more than 0.1 % against forty (tt, both ranges).
let per_decade = 20

* VREF after a power-on from all nodes at zero, run before optran is set, which uic would run for nothing
save v(vref)
tran 0.5u 160u uic
meas tran vref_tran avg v(vref) from=150u to=160u
delete all

* The noise run finds its operating point by 10 ms of transient on a ramped supply, since Newton from a guess can land
* on a dead core. Gear integration with steps of up to 100 us settles the start-up's leakage nodes, where the
* trapezoidal rule leaves its last steps ringing off the DC level. KLU is left off, since it breaks .noise in ngspice 45.
option method=gear
optran 0 0 0 100u 10m 20u
noise v(vref) iprobe dec $&per_decade 0.1 100k

* VREF at the noise run's operating point
* A noise run keeps no operating point plot, so VREF is read from the comparator's input pair, whose
* other gate sits at 0.5 V. A dead core or another code would move it far beyond 0.1 %.
setplot noise1
let input_vgs = @m.xcomparator.xm1.msky130_fd_pr__nfet_01v8[vgs]
let reference_vgs = @m.xcomparator.xm2.msky130_fd_pr__nfet_01v8[vgs]
let vref_op = 0.5 + input_vgs - reference_vgs
let vref_tran = tran1.vref_tran
print vref_tran vref_op

if abs(vref_op - vref_tran) > 1e-3*vref_tran
  echo "operating point is not the transient's: no noise figure"
else
  let low_end = 2*per_decade
  let density_end = 4*per_decade
  let total_end = length(frequency) - 1

  * band edges on the sweep's own points
  let edges = abs(frequency[low_end]/10 - 1) + abs(frequency[density_end]/1e3 - 1) + abs(frequency[total_end]/1e5 - 1)
  if edges > 1e-6
    echo "the sweep does not land on 10 Hz, 1 kHz and 100 kHz: no noise figure"
  else
    * rms by the trapezoidal rule on the power density
    let power = integ(onoise_spectrum^2)
    let noise_total_uv = sqrt(power[total_end])*1e6
    let noise_low_uv = sqrt(power[low_end])*1e6
    let density_1k_nv = onoise_spectrum[density_end]*1e9
    let noise_total_ppm = noise_total_uv/vref_op
    let noise_low_ppm = noise_low_uv/vref_op
    let density_1k_ppm = density_1k_nv*1e-3/vref_op
    print noise_total_uv noise_low_uv density_1k_nv
    print noise_total_ppm noise_low_ppm density_1k_ppm

    * output pole, where the output impedance is 3 dB below its value at 0.1 Hz, interpolated in log frequency
    let impedance = onoise_spectrum/inoise_spectrum
    let corner = impedance[0]/sqrt(2)
    let above = 0
    while above < total_end - 1 and impedance[above + 1] > corner
      let above = above + 1
    end
    let below = above + 1
    let share = ln(impedance[above]/corner)/ln(impedance[above]/impedance[below])
    let output_pole_khz = frequency[above]*(frequency[below]/frequency[above])^share/1e3
    let output_resistance_kohm = impedance[0]/1e3
    if impedance[below] > corner
      echo "the output impedance stays within 3 dB up to 100 kHz: no output pole"
    else
      print output_resistance_kohm output_pole_khz
    end

    * density for doc/plots.py
    let density = onoise_spectrum
    wrdata noise.dat density
  end
end
.endc
.end
