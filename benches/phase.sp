phase generator timing and supply current at 10 MHz
.include ../src/phasegen.spice

* supply ramped up from zero, so the operating point is trivial and the flops come up in reset
vsupply vdd 0 pwl(0 0 5n {vdd})
vphasesense vdd vdd_phase 0

* clock and enable through 50 ohm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 230n 0 230.1n {vdd})
ren en_source en 50

xphase clk en p1e p1 p2 p1eb p1b p2b vdd_phase 0 phasegen

* switch gates and bootstrap drivers on each phase
c_p1e p1e 0 75f $ wire and gate estimate
c_p1 p1 0 75f $ wire and gate estimate
c_p2 p2 0 75f $ wire and gate estimate
c_p1eb p1eb 0 75f $ wire and gate estimate
c_p1b p1b 0 75f $ wire and gate estimate
c_p2b p2b 0 75f $ wire and gate estimate

.save v(vdd) v(clk) v(p1e) v(p1) v(p2) i(vphasesense)
.tran 10p 600n 0 50p

.control
set num_threads=1
run
let half = v(vdd)[length(time) - 1] / 2

* clk falls at 460 ns and rises at 510 ns, two clocks after the first whole phase
let fall_at = -1
let p1e_at = -1
let p1f_at = -1
let p2r_at = -1
let p2f_at = -1
let p1r_at = -1
let p1er_at = -1
meas tran fall_at when v(clk)=$&half fall=1 td=420n
meas tran p1e_at when v(p1e)=$&half fall=1 td=420n
meas tran p1f_at when v(p1)=$&half fall=1 td=420n
meas tran p2r_at when v(p2)=$&half rise=1 td=420n
meas tran p2f_at when v(p2)=$&half fall=1 td=480n
meas tran p1r_at when v(p1)=$&half rise=1 td=480n
meas tran p1er_at when v(p1e)=$&half rise=1 td=480n

if fall_at > 0
  if p1e_at > 0
    let p1e_fall_ns = (p1e_at - fall_at) * 1e9
    echo "p1e_fall_ns = $&p1e_fall_ns"
  end
  if p2r_at > 0
    let p2_rise_ns = (p2r_at - fall_at) * 1e9
    echo "p2_rise_ns = $&p2_rise_ns"
  end
end
if p1e_at > 0
  if p1f_at > 0
    let gap_p1e_p1_ns = (p1f_at - p1e_at) * 1e9
    echo "gap_p1e_p1_ns = $&gap_p1e_p1_ns"
  end
end
if p1f_at > 0
  if p2r_at > 0
    let gap_p1_p2_ns = (p2r_at - p1f_at) * 1e9
    echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
  end
end
if p2f_at > 0
  if p1r_at > 0
    let gap_p2_p1_ns = (p1r_at - p2f_at) * 1e9
    echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
  end
  if p1er_at > 0
    let gap_p2_p1e_ns = (p1er_at - p2f_at) * 1e9
    echo "gap_p2_p1e_ns = $&gap_p2_p1e_ns"
  end
end

* average over two whole clocks
let idd = -1
meas tran idd avg i(vphasesense) from=400n to=600n
if idd > 0
  let idd_ua = idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc

.end
