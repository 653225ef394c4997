* xhigh_po resistance over the kit's resistance corners and temperature

* CONTROL
.control
set num_threads=1
setcs lib = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
compose sheet values 2000 1700 2300 1700 2300
let index = 0
set typical = 1

* each corner is its own circuit, so the kit's .lib section picks the sheet resistance
echo "corner  rs_ohm_sq  temp_c  r_w0p35_ohm  r_w0p69_ohm  ratio_w0p35  card_tc_ratio_w0p35"
foreach corner tt ll hh lh hl
  circbyline * xhigh_po at $corner
  circbyline .lib "$lib" $corner
  circbyline xwide a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20
  circbyline xnarrow b 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
  circbyline va a 0 dc 0.1
  circbyline vb b 0 dc 0.1
  circbyline .end
  foreach celsius 27 -40 100
    option temp=$celsius
    op
    let narrow = -0.1/i(vb)
    let wide = -0.1/i(va)
    if index = 0 & $celsius = 27
      set typical = $&narrow
    end

* ngspice drops the model card's tc1 and tc2 on the bias-dependent body resistor,
* so the card's own temperature law is applied here by hand (tnom 25 C),
* and the ratio is taken to tt at 27 C
    let rs = sheet[index]
    let delta = $celsius - 25
    let ratio = narrow/$typical
    let card = ratio*(1 + (-1.47e-3 - 5e-7*rs)*delta + 2.7e-6*delta*delta)/(1 - 2.47e-3*2 + 2.7e-6*4)
    echo "$corner  $&rs  $celsius  $&narrow  $&wide  $&ratio  $&card"
  end
  let index = index + 1
end
.endc
.end
