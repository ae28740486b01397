gm/ID and fT table of sg13_lv_nmos at L = 0.13 um
* 10 fingers of 1 um, as in the gain cell; VDS of M1 at typical
Vds d 0 0.4
Vgs g 0 0.5
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(g) i(Vds) @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[vth]
dc Vgs 0.25 1.1 0.01

* total gate capacitance includes both overlaps
let id = -i(Vds)
let gm = @n.xm1.nsg13_lv_nmos[gm]
let gds = @n.xm1.nsg13_lv_nmos[gds]
let cgg = @n.xm1.nsg13_lv_nmos[cgg] + @n.xm1.nsg13_lv_nmos[cgsol] + @n.xm1.nsg13_lv_nmos[cgdol]
let vdsat = @n.xm1.nsg13_lv_nmos[vdss]
let vth = @n.xm1.nsg13_lv_nmos[vth]
let ft = gm / (2 * pi * cgg)
wrdata gmid.dat v(g) id gm gds cgg vdsat vth ft

* report at the gain cell's density, 5 mA in 80 um
let gm_over_id = gm / id
let ft_ghz = ft / 1e9
meas dc vgs_at_density find v(g) when id=0.625e-3
meas dc gm_over_id_at_density find gm_over_id when id=0.625e-3
meas dc ft_ghz_at_density find ft_ghz when id=0.625e-3
.endc
.end
