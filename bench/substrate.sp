* KIRS substrate, supply and aggressor network, fixed from the floorplan

* one aggressor row: a buf_4 driving eight inv_1, each with 50 fF of load
.subckt kirs_aggressor_row in vddd vssd
xbuf drive in vddd vssd sg13g2_buf_4
xinv0 out0 drive vddd vssd sg13g2_inv_1
xinv1 out1 drive vddd vssd sg13g2_inv_1
xinv2 out2 drive vddd vssd sg13g2_inv_1
xinv3 out3 drive vddd vssd sg13g2_inv_1
xinv4 out4 drive vddd vssd sg13g2_inv_1
xinv5 out5 drive vddd vssd sg13g2_inv_1
xinv6 out6 drive vddd vssd sg13g2_inv_1
xinv7 out7 drive vddd vssd sg13g2_inv_1
cload0 out0 vssd 50f
cload1 out1 vssd 50f
cload2 out2 vssd 50f
cload3 out3 vssd 50f
cload4 out4 vssd 50f
cload5 out5 vssd 50f
cload6 out6 vssd 50f
cload7 out7 vssd 50f
.ends kirs_aggressor_row

* supply_a and supply_d are the ideal pin sources, agg_clk the bench clock
.subckt kirs_substrate supply_a supply_d agg_clk vdda vssa vddd vssd vsub

* analog pins and decoupling
rlead_vdda supply_a vdda 1
rlead_vssa 0 vssa 1
cdec_a vdda vssa 20p

* digital pins and decoupling
rlead_vddd supply_d vddd 1
rlead_vssd 0 vssd 1
rdec_d vddd dec_d 0.5
cdec_d dec_d vssd 50p

* substrate under the digital rows, 30 um of bulk, guard ring
rtap_d vssd subd 20
cwell_d vddd subd 2p
rbulk subd vsub 500
cbulk subd vsub 100f
rring vsub vssa 100
cwell_a vdda vsub 0.5p

* aggressor, 64 inverters in eight rows
xagg0 agg_clk vddd vssd kirs_aggressor_row
xagg1 agg_clk vddd vssd kirs_aggressor_row
xagg2 agg_clk vddd vssd kirs_aggressor_row
xagg3 agg_clk vddd vssd kirs_aggressor_row
xagg4 agg_clk vddd vssd kirs_aggressor_row
xagg5 agg_clk vddd vssd kirs_aggressor_row
xagg6 agg_clk vddd vssd kirs_aggressor_row
xagg7 agg_clk vddd vssd kirs_aggressor_row

.ends kirs_substrate
