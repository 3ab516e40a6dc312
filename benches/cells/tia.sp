* tia: loop margin of brisqm_tia alone, with the macro's loads
*------------------------------------------------------------------------------
* tia.sp                    TIA loop broken at FB, Tian probe
*------------------------------------------------------------------------------

* supplies and bias
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VMID   vmid   0      {vdd/2}
VPD    pd     0      0
IIBN   vdda   ibn    10u

xdut vdda vssa sum vref vo fb ibn pd brisqm_tia

* feedback wire VO -> FB: Tian probe
VFBPROBE fb   vo     DC 0 AC 0
IFBPROBE 0    vo     DC 0 AC 0

* SUM: core (extracted) and DAC at SUM, 190 + 143 fF at tt; the core's 3 uS at 1 MHz
CSUM   sum    vssa   0.33p
RSUM   sum    vmid   330k

* VO: the datasheet's load
CL     vo     vssa   2p
RL     vo     vmid   100k

* VREF: a copy of the bias divider (its Thevenin resistance tracks the corner)
XRT    vref   vdda   vssa   sky130_fd_pr__res_high_po W=1.41 L=127.9
XRB    vssa   vref   vssa   sky130_fd_pr__res_high_po W=1.41 L=129
CVREF  vref   vssa   10p

* comparator preamp between VO and VREF: pair, tail and loads as in brisqm_comp
XCR1   pon    vdda   vssa   sky130_fd_pr__res_high_po W=0.69 L=220
XCR2   pop    vdda   vssa   sky130_fd_pr__res_high_po W=0.69 L=220
XCM1   pon    vo     ctail  vssa sky130_fd_pr__nfet_01v8_lvt L=3.5 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
XCM2   pop    vref   ctail  vssa sky130_fd_pr__nfet_01v8_lvt L=3.5 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
XCM4   ctail  cibn   vssa   vssa sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XCM3   cibn   cibn   vssa   vssa sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
ICIBN  vdda   cibn   10u

.control
set num_threads=1
op
let vo_v   = v(vo)
let vref_v = v(vref)
let idd_ua = -i(vdda) * 1e6
echo "vo_v = $&vo_v"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"

setplot const
let pmw = 1000
let fcw = 0
foreach cv 0 10p
  alter cvref $cv

  * voltage injection across the FB wire
  alter @ifbprobe[acmag] = 0
  alter @vfbprobe[acmag] = 1
  ac dec 40 1k 5g
  set vplot = $curplot
  let tv = -v(vo) / v(fb)

  * current injection into VO
  alter @vfbprobe[acmag] = 0
  alter @ifbprobe[acmag] = 1
  ac dec 40 1k 5g
  let ifb  = i(vfbprobe)
  let ti   = (1 + ifb) / (-ifb)
  let tvv  = {$vplot}.tv
  let tl   = (tvv * ti - 1) / (tvv + ti + 2)
  let tmag = mag(tl)
  let tph  = cph(tl) * 180 / pi
  let f    = real(frequency)
  let n    = length(f)
  if (tmag[0] < 10) | (abs(tph[0]) > 20)
    echo "tia: ERROR loop gain at 1 kHz is not a closed negative loop"
    quit 1
  end

  * phase margin: the worst over every |T| = 1 crossing
  let pm = 1000
  let fc = 0
  let ncross = 0
  let k = 1
  while k < n
    let m0 = tmag[k-1]
    let m1 = tmag[k]
    if ((m0 - 1) * (m1 - 1)) <= 0
      if m0 ne m1
        let x  = log10(m0) / (log10(m0) - log10(m1))
        let ph = tph[k-1] + x * (tph[k] - tph[k-1])
        let ncross = ncross + 1
        if (180 + ph) < pm
          let pm = 180 + ph
          let fc = 10^(log10(f[k-1]) + x * (log10(f[k]) - log10(f[k-1])))
        end
      end
    end
    let k = k + 1
  end
  if ncross < 1
    echo "tia: ERROR |T| never crosses 1 below 5 GHz"
    quit 1
  end

  set iplot = $curplot
  setplot const
  let pm_c = {$iplot}.pm
  let fc_c = {$iplot}.fc / 1e6
  echo "pm_deg_c$cv = $&pm_c"
  echo "fc_mhz_c$cv = $&fc_c"
  if pm_c < pmw
    let pmw = pm_c
    let fcw = fc_c
  end
end

echo "pm_deg = $&pmw"
echo "fc_mhz = $&fcw"
.endc
.end
