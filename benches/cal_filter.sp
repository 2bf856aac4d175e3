Costif calibration bench, filter at each code
* ============================================================================
* cal_filter.sp  Filter response at each bank code and mode
* ============================================================================

.include ../circuits/filter.spice

* ----------------------------------------------------------------------------
* Supply, bias and common mode
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u
vtimer  timer_en  0     0

xbias   ibias timer_en ib_f1 ib_f2 ib_f3 ib_ota ib_cmp vcm vdd 0  bias

* Timer bias loads
vload_ota  ib_ota  0  0.6
vload_cmp  ib_cmp  0  0.6

* ----------------------------------------------------------------------------
* Filter in AC at each code and mode, driven from vcm, ADC load
* ----------------------------------------------------------------------------
vsignal_p  signal_p  0  dc 0 ac  0.5
vsignal_n  signal_n  0  dc 0 ac -0.5
edrive_p   drive_p  signal_p  vcm 0  1
edrive_n   drive_n  signal_n  vcm 0  1
rsource_p  drive_p  inp   100
rsource_n  drive_n  inn   100

vfilter_code0  filter_code0_source  0  0
vfilter_code1  filter_code1_source  0  0
vfilter_code2  filter_code2_source  0  0
vfilter_code3  filter_code3_source  0  0
vfilter_code4  filter_code4_source  0  0
rfilter_code0  filter_code0_source  filter_code0  100
rfilter_code1  filter_code1_source  filter_code1  100
rfilter_code2  filter_code2_source  filter_code2  100
rfilter_code3  filter_code3_source  filter_code3  100
rfilter_code4  filter_code4_source  filter_code4  100

vbw0  bw0_source  0  0
vbw1  bw1_source  0  0
rbw0  bw0_source  bw0  100
rbw1  bw1_source  bw1  100

xfilter  inp inn outp outn vcm ib_f1 ib_f2 ib_f3
+        filter_code0 filter_code1 filter_code2 filter_code3 filter_code4 bw0 bw1 vdd 0  filter

cload_p  outp  0     2p
cload_n  outn  0     2p
rload    outp  outn  20k

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* Every code in the 2 MHz mode (bw 00), for the search's ideal code. The 1 MHz
* (01) and 4 MHz (10) modes take codes 0 and 31, for the model's fit, and the
* code of the calibration, which the measurement script passes in the
* environment variable costif_mode_code (ngspice reads it in lower case). A
* code of -1 sweeps every code in those modes too.
setplot const
let supply = @vdd[dc]
let mode_code = $costif_mode_code
let mode = 0
while mode lt 3
  let bit0 = supply * (mode eq 1)
  let bit1 = supply * (mode eq 2)
  alter vbw0 dc = $&bit0
  alter vbw1 dc = $&bit1
  let step = 0
  while step lt 32
    let code = step
    if mode gt 0
      if mode_code ge 0
        let code = 31 * (step eq 1) + mode_code * (step eq 2)
      end
    end
    let level0 = supply * (code - 2 * floor(code / 2))
    let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
    let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
    let level3 = supply * (floor(code / 8) - 2 * floor(code / 16))
    let level4 = supply * floor(code / 16)
    alter vfilter_code0 dc = $&level0
    alter vfilter_code1 dc = $&level1
    alter vfilter_code2 dc = $&level2
    alter vfilter_code3 dc = $&level3
    alter vfilter_code4 dc = $&level4
    ac dec 40 10k 20meg
    let gain_db = db(v(outp) - v(outn))
    if mode eq 0
      if code lt 10
        wrdata ac_code0$&code gain_db
      else
        wrdata ac_code$&code gain_db
      end
    end
    if mode eq 1
      if code lt 10
        wrdata ac_mode1_code0$&code gain_db
      else
        wrdata ac_mode1_code$&code gain_db
      end
    end
    if mode eq 2
      if code lt 10
        wrdata ac_mode4_code0$&code gain_db
      else
        wrdata ac_mode4_code$&code gain_db
      end
    end
    setplot const
    let step = step + 1
    if mode gt 0
      if mode_code ge 0
        if step gt 2
          let step = 32
        end
      end
    end
  end
  let mode = mode + 1
end
.endc

.end
