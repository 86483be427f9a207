toggle bench: highest input frequency at which each cell output still swings 250 mV
* expect step0 step1 step2 step3 step4 step5 step6 step7 : frequency_ghz : buf bufef latch
* expect step0 step1 step2 step3 step4 step5 step6 step7 : swing_mv spread_mv : out_buf out_n_buf out_bufef out_n_bufef out_latch out_n_latch

.include row_load.spice

* supplies, bias cell and the rest of the row
Vcc VCC 0 {vdd}
Vee VEE 0 0
Xbias VB VCC VEE cml_bias_1
Xrow VB VCC VEE cml_row_load

* ideal level-0 drive of each driver, a sine between vdd - 0.3 and vdd
* Each phase source holds its input high until the search of its cell alters it. A search starts
* each run with the input balanced (sine phase 0), because the transistor temperatures of that
* operating point are close to those of steady toggling, and self-heating takes about 5 ns.
Vphase_buf phase_buf 0 sin(1 0 1g 0 0 0)
Vphase_bufef phase_bufef 0 sin(1 0 1g 0 0 0)
Vphase_latch phase_latch 0 sin(1 0 1g 0 0 0)
Bin_buf in_buf 0 V = {vdd} - 0.15 + 0.15 * v(phase_buf)
Bin_n_buf in_n_buf 0 V = {vdd} - 0.15 - 0.15 * v(phase_buf)
Bin_bufef in_bufef 0 V = {vdd} - 0.15 + 0.15 * v(phase_bufef)
Bin_n_bufef in_n_bufef 0 V = {vdd} - 0.15 - 0.15 * v(phase_bufef)
Bin_latch in_latch 0 V = {vdd} - 0.15 + 0.15 * v(phase_latch)
Bin_n_latch in_n_latch 0 V = {vdd} - 0.15 - 0.15 * v(phase_latch)

* static level-0 inputs: the clock driver and the D pair of the load latch
Vlevel_high level_high 0 {vdd}
Vlevel_low level_low 0 {vdd - 0.3}

* drivers, the latch's clock held high
Xdrive_buf in_buf in_n_buf a_buf a_n_buf VB VCC VEE cml_buf_1
Xdrive_bufef in_bufef in_n_bufef a_bufef a_n_bufef VB VCC VEE cml_buf_1
Xdrive_d in_latch in_n_latch d_latch d_n_latch VB VCC VEE cml_buf_1
Xdrive_clk level_high level_low clk_latch clk_n_latch VB VCC VEE cml_bufef_1

* cells under test
Xbuf a_buf a_n_buf out_buf out_n_buf VB VCC VEE cml_buf_1
Xbufef a_bufef a_n_bufef out_bufef out_n_bufef VB VCC VEE cml_bufef_1
Xlatch d_latch d_n_latch clk_latch clk_n_latch out_latch out_n_latch VB VCC VEE cml_latch_1

* fan-out of one, each an input of the output's own level
Xload_buf out_buf out_n_buf load_y_buf load_y_n_buf VB VCC VEE cml_buf_1
Xload_bufef level_high level_low out_bufef out_n_bufef load_q_bufef load_q_n_bufef VB VCC VEE cml_latch_1
Xload_latch out_latch out_n_latch load_y_latch load_y_n_latch VB VCC VEE cml_buf_1

* 1 Tohm from every node to ground, and pivots down to 1e-6 of their column. Without them the
* operating points of the search met singular matrices in gmin stepping at slow, after the row
* load got its pair network, and one of them failed outright.
.option rshunt=1e12 pivrel=1e-6

.control
set num_threads=1
echo -n > toggle.txt

* search of each cell in turn
* Eight steps bisect 5 GHz to 160 GHz on a log scale, to within 32^(1/256), 1.4%. Each step runs
* 8 cycles at 100 points a cycle and takes the least single-ended swing of the last 3, because at
* the figures of both corners 48 cycles at 400 points a cycle read only 0.3 mV to 0.9 mV more.
let search_floor_mv = 250
let search_cycles = 8
let search_window = 3
let search_points = 100

foreach cell buf bufef latch
  let search_low = 5e9
  let search_high = 160e9
  let search_step = 0
  while search_step lt 8

    * frequency of this step, rounded as ngspice prints it so that the file holds what was run
    let search_frequency = sqrt(search_low * search_high)
    set frequency = "$&search_frequency"
    let search_frequency = $frequency
    let search_period = 1 / search_frequency
    let search_stop = search_cycles * search_period
    let search_tmax = search_period / search_points
    set stop = "$&search_stop"
    set tmax = "$&search_tmax"
    alter vphase_$cell sine = [ 0 1 $frequency 0 0 0 ]
    tran $tmax $stop 0 $tmax

    * swing of each output in each of the last cycles
    let search_least_mv = 1e6
    foreach output out_$cell out_n_$cell
      let output_least = 1e6
      let output_greatest = -1e6
      let back = 0
      while back lt search_window
        let inside = (time ge search_stop - (back + 1) * search_period) * (time le search_stop - back * search_period)
        let swing = 1000 * (vecmax(v($output) * inside) - vecmin(v($output) + 10 * (1 - inside)))
        if swing lt output_least
          let output_least = swing
        end
        if swing gt output_greatest
          let output_greatest = swing
        end
        let back = back + 1
      end
      let output_spread = output_greatest - output_least
      echo step$&search_step $output swing_mv $&output_least >> toggle.txt
      echo step$&search_step $output spread_mv $&output_spread >> toggle.txt
      if output_least lt search_least_mv
        let search_least_mv = output_least
      end
    end
    let search_ghz = search_frequency / 1e9
    echo step$&search_step $cell frequency_ghz $&search_ghz >> toggle.txt

    * The bracket lives in the const plot, so the transient's plot goes before it is updated.
    set least = "$&search_least_mv"
    destroy all
    if $least ge search_floor_mv
      let search_low = search_frequency
    else
      let search_high = search_frequency
    end
    let search_step = search_step + 1
  end
  alter vphase_$cell sine = [ 1 0 1e9 0 0 0 ]
end
.endc
.end
