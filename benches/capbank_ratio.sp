capbank Cf1/Cf2 ratio and top-plate node capacitances from the ports
* ==============================================================================
* capbank_ratio.sp  Cf1 and Cf2 from their ports
* ==============================================================================
.include circuits/capbank.spice

.param rsource = 10k

* ------------------------------------------------------------------------------
* Capacitors between their plates
* ------------------------------------------------------------------------------
* The bottom plate is driven through the source resistance and the top plate
* is held at ground by a sense source, so only the capacitance between the two
* ports carries the sensed current. Every other port is grounded.
Vcf1    drive_cf1  0          DC 0 AC 1
Rcf1    drive_cf1  bp_cf1     {rsource}
Vz1     z1_cf1     0          0
Xcf1    z1_cf1     bp_cf1     0          0          0   capbank

Vcf2    drive_cf2  0          DC 0 AC 1
Rcf2    drive_cf2  hp_cf2     {rsource}
Vz2     z2_cf2     0          0
Xcf2    0          0          z2_cf2     hp_cf2     0   capbank

* ------------------------------------------------------------------------------
* Top-plate nodes
* ------------------------------------------------------------------------------
* The top plate is driven through the source resistance with every other port
* grounded, as the transconductor output sees it in LP mode.
Vnode1  drive_z1   0          DC 0 AC 1
Rnode1  drive_z1   feed_z1    {rsource}
Vsz1    feed_z1    z1_node    0
Xnode1  z1_node    0          0          0          0   capbank

Vnode2  drive_z2   0          DC 0 AC 1
Rnode2  drive_z2   feed_z2    {rsource}
Vsz2    feed_z2    z2_node    0
Xnode2  0          0          z2_node    0          0   capbank

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save bp_cf1 hp_cf2 z1_node z2_node vz1#branch vz2#branch vsz1#branch vsz2#branch

* One point near the filter's band
ac lin 1 100k 100k

let omega = 2 * pi * real(frequency)
let cf1 = abs(imag(i(vz1) / v(bp_cf1))) / omega
let cf2 = abs(imag(i(vz2) / v(hp_cf2))) / omega
let node1 = imag(i(vsz1) / v(z1_node)) / omega
let node2 = imag(i(vsz2) / v(z2_node)) / omega

let cf1_pf = 1e12 * cf1
let cf2_pf = 1e12 * cf2
let cf_ratio = cf1 / cf2
let z1_node_pf = 1e12 * node1
let z2_node_pf = 1e12 * node2
let node_ratio = node1 / node2

echo "cf1_pf = $&cf1_pf"
echo "cf2_pf = $&cf2_pf"
echo "cf_ratio = $&cf_ratio"
echo "z1_node_pf = $&z1_node_pf"
echo "z2_node_pf = $&z2_node_pf"
echo "node_ratio = $&node_ratio"
.endc
.end
