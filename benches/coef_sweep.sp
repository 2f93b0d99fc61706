Integrator coefficient at every code, one transfer each
* Typed out by benches/coef_schedule.py from its period list; edit that and rerun it.

vsupply vdd 0 {vdd}
vcm vcm 0 0.6

* 5 uA into IBIAS through a PMOS mirror, because the pin sits a diode drop above VSS
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u
xmirror ibias gate vdd vdd sg13_lv_pmos w=2u l=2u
iref gate 0 5u

xdut vin vcm out clk rst code0 code1 code2 code3 code4 code5 code6 code7 ibias vdd 0 sc_integrator
cload out 0 1p

* 2 MHz, phase 1 with CLK low and phase 2 with CLK high
vclk clk 0 pulse(0 {vdd} 250n 0.2n 0.2n 249.8n 500n)

* 290 periods of 500 ns; codes, VIN and RST by period
vcode0 code0 0 pwl(
+ 0 0 1560n 0 1561n {vdd} 2560n {vdd} 2561n 0 3060n 0 3061n {vdd} 3560n {vdd}
+ 3561n 0 4060n 0 4061n {vdd} 4560n {vdd} 4561n 0 5060n 0 5061n {vdd} 5560n {vdd}
+ 5561n 0 6060n 0 6061n {vdd} 7060n {vdd} 7061n 0 7560n 0 7561n {vdd} 8060n {vdd}
+ 8061n 0 8560n 0 8561n {vdd} 9060n {vdd} 9061n 0 9560n 0 9561n {vdd} 10060n {vdd}
+ 10061n 0 10560n 0 10561n {vdd} 11560n {vdd} 11561n 0 12060n 0 12061n {vdd} 12560n {vdd}
+ 12561n 0 13060n 0 13061n {vdd} 13560n {vdd} 13561n 0 14060n 0 14061n {vdd} 14560n {vdd}
+ 14561n 0 15060n 0 15061n {vdd} 16060n {vdd} 16061n 0 16560n 0 16561n {vdd} 17060n {vdd}
+ 17061n 0 17560n 0 17561n {vdd} 18060n {vdd} 18061n 0 18560n 0 18561n {vdd} 19060n {vdd}
+ 19061n 0 19560n 0 19561n {vdd} 20560n {vdd} 20561n 0 21060n 0 21061n {vdd} 21560n {vdd}
+ 21561n 0 22060n 0 22061n {vdd} 22560n {vdd} 22561n 0 23060n 0 23061n {vdd} 23560n {vdd}
+ 23561n 0 24060n 0 24061n {vdd} 25060n {vdd} 25061n 0 25560n 0 25561n {vdd} 26060n {vdd}
+ 26061n 0 26560n 0 26561n {vdd} 27060n {vdd} 27061n 0 27560n 0 27561n {vdd} 28060n {vdd}
+ 28061n 0 28560n 0 28561n {vdd} 29560n {vdd} 29561n 0 30060n 0 30061n {vdd} 30560n {vdd}
+ 30561n 0 31060n 0 31061n {vdd} 31560n {vdd} 31561n 0 32060n 0 32061n {vdd} 32560n {vdd}
+ 32561n 0 33060n 0 33061n {vdd} 34060n {vdd} 34061n 0 34560n 0 34561n {vdd} 35060n {vdd}
+ 35061n 0 35560n 0 35561n {vdd} 36060n {vdd} 36061n 0 36560n 0 36561n {vdd} 37060n {vdd}
+ 37061n 0 37560n 0 37561n {vdd} 38560n {vdd} 38561n 0 39060n 0 39061n {vdd} 39560n {vdd}
+ 39561n 0 40060n 0 40061n {vdd} 40560n {vdd} 40561n 0 41060n 0 41061n {vdd} 41560n {vdd}
+ 41561n 0 42060n 0 42061n {vdd} 43060n {vdd} 43061n 0 43560n 0 43561n {vdd} 44060n {vdd}
+ 44061n 0 44560n 0 44561n {vdd} 45060n {vdd} 45061n 0 45560n 0 45561n {vdd} 46060n {vdd}
+ 46061n 0 46560n 0 46561n {vdd} 47560n {vdd} 47561n 0 48060n 0 48061n {vdd} 48560n {vdd}
+ 48561n 0 49060n 0 49061n {vdd} 49560n {vdd} 49561n 0 50060n 0 50061n {vdd} 50560n {vdd}
+ 50561n 0 51060n 0 51061n {vdd} 52060n {vdd} 52061n 0 52560n 0 52561n {vdd} 53060n {vdd}
+ 53061n 0 53560n 0 53561n {vdd} 54060n {vdd} 54061n 0 54560n 0 54561n {vdd} 55060n {vdd}
+ 55061n 0 55560n 0 55561n {vdd} 56560n {vdd} 56561n 0 57060n 0 57061n {vdd} 57560n {vdd}
+ 57561n 0 58060n 0 58061n {vdd} 58560n {vdd} 58561n 0 59060n 0 59061n {vdd} 59560n {vdd}
+ 59561n 0 60060n 0 60061n {vdd} 61060n {vdd} 61061n 0 61560n 0 61561n {vdd} 62060n {vdd}
+ 62061n 0 62560n 0 62561n {vdd} 63060n {vdd} 63061n 0 63560n 0 63561n {vdd} 64060n {vdd}
+ 64061n 0 64560n 0 64561n {vdd} 65560n {vdd} 65561n 0 66060n 0 66061n {vdd} 66560n {vdd}
+ 66561n 0 67060n 0 67061n {vdd} 67560n {vdd} 67561n 0 68060n 0 68061n {vdd} 68560n {vdd}
+ 68561n 0 69060n 0 69061n {vdd} 70060n {vdd} 70061n 0 70560n 0 70561n {vdd} 71060n {vdd}
+ 71061n 0 71560n 0 71561n {vdd} 72060n {vdd} 72061n 0 72560n 0 72561n {vdd} 73060n {vdd}
+ 73061n 0 73560n 0 73561n {vdd} 74560n {vdd} 74561n 0 75060n 0 75061n {vdd} 75560n {vdd}
+ 75561n 0 76060n 0 76061n {vdd} 76560n {vdd} 76561n 0 77060n 0 77061n {vdd} 77560n {vdd}
+ 77561n 0 78060n 0 78061n {vdd} 79060n {vdd} 79061n 0 79560n 0 79561n {vdd} 80060n {vdd}
+ 80061n 0 80560n 0 80561n {vdd} 81060n {vdd} 81061n 0 81560n 0 81561n {vdd} 82060n {vdd}
+ 82061n 0 82560n 0 82561n {vdd} 83560n {vdd} 83561n 0 84060n 0 84061n {vdd} 84560n {vdd}
+ 84561n 0 85060n 0 85061n {vdd} 85560n {vdd} 85561n 0 86060n 0 86061n {vdd} 86560n {vdd}
+ 86561n 0 87060n 0 87061n {vdd} 88060n {vdd} 88061n 0 88560n 0 88561n {vdd} 89060n {vdd}
+ 89061n 0 89560n 0 89561n {vdd} 90060n {vdd} 90061n 0 90560n 0 90561n {vdd} 91060n {vdd}
+ 91061n 0 91560n 0 91561n {vdd} 92560n {vdd} 92561n 0 93060n 0 93061n {vdd} 93560n {vdd}
+ 93561n 0 94060n 0 94061n {vdd} 94560n {vdd} 94561n 0 95060n 0 95061n {vdd} 95560n {vdd}
+ 95561n 0 96060n 0 96061n {vdd} 97060n {vdd} 97061n 0 97560n 0 97561n {vdd} 98060n {vdd}
+ 98061n 0 98560n 0 98561n {vdd} 99060n {vdd} 99061n 0 99560n 0 99561n {vdd} 100060n {vdd}
+ 100061n 0 100560n 0 100561n {vdd} 101560n {vdd} 101561n 0 102060n 0 102061n {vdd} 102560n {vdd}
+ 102561n 0 103060n 0 103061n {vdd} 103560n {vdd} 103561n 0 104060n 0 104061n {vdd} 104560n {vdd}
+ 104561n 0 105060n 0 105061n {vdd} 106060n {vdd} 106061n 0 106560n 0 106561n {vdd} 107060n {vdd}
+ 107061n 0 107560n 0 107561n {vdd} 108060n {vdd} 108061n 0 108560n 0 108561n {vdd} 109060n {vdd}
+ 109061n 0 109560n 0 109561n {vdd} 110560n {vdd} 110561n 0 111060n 0 111061n {vdd} 111560n {vdd}
+ 111561n 0 112060n 0 112061n {vdd} 112560n {vdd} 112561n 0 113060n 0 113061n {vdd} 113560n {vdd}
+ 113561n 0 114060n 0 114061n {vdd} 115060n {vdd} 115061n 0 115560n 0 115561n {vdd} 116060n {vdd}
+ 116061n 0 116560n 0 116561n {vdd} 117060n {vdd} 117061n 0 117560n 0 117561n {vdd} 118060n {vdd}
+ 118061n 0 118560n 0 118561n {vdd} 119560n {vdd} 119561n 0 120060n 0 120061n {vdd} 120560n {vdd}
+ 120561n 0 121060n 0 121061n {vdd} 121560n {vdd} 121561n 0 122060n 0 122061n {vdd} 122560n {vdd}
+ 122561n 0 123060n 0 123061n {vdd} 124060n {vdd} 124061n 0 124560n 0 124561n {vdd} 125060n {vdd}
+ 125061n 0 125560n 0 125561n {vdd} 126060n {vdd} 126061n 0 126560n 0 126561n {vdd} 127060n {vdd}
+ 127061n 0 127560n 0 127561n {vdd} 128560n {vdd} 128561n 0 129060n 0 129061n {vdd} 129560n {vdd}
+ 129561n 0 130060n 0 130061n {vdd} 130560n {vdd} 130561n 0 131060n 0 131061n {vdd} 131560n {vdd}
+ 131561n 0 132060n 0 132061n {vdd} 133060n {vdd} 133061n 0 133560n 0 133561n {vdd} 134060n {vdd}
+ 134061n 0 134560n 0 134561n {vdd} 135060n {vdd} 135061n 0 135560n 0 135561n {vdd} 136060n {vdd}
+ 136061n 0 136560n 0 136561n {vdd} 137560n {vdd} 137561n 0 138060n 0 138061n {vdd} 138560n {vdd}
+ 138561n 0 139060n 0 139061n {vdd} 139560n {vdd} 139561n 0 140060n 0 140061n {vdd} 140560n {vdd}
+ 140561n 0 141060n 0 141061n {vdd} 142060n {vdd} 142061n 0 142560n 0 142561n {vdd} 143060n {vdd}
+ 143061n 0 143560n 0 143561n {vdd} 144060n {vdd} 144061n 0 144560n 0 144561n {vdd})
vcode1 code1 0 pwl(
+ 0 0 2560n 0 2561n {vdd} 3560n {vdd} 3561n 0 4560n 0 4561n {vdd} 5560n {vdd}
+ 5561n 0 7060n 0 7061n {vdd} 8060n {vdd} 8061n 0 9060n 0 9061n {vdd} 10060n {vdd}
+ 10061n 0 11560n 0 11561n {vdd} 12560n {vdd} 12561n 0 13560n 0 13561n {vdd} 14560n {vdd}
+ 14561n 0 16060n 0 16061n {vdd} 17060n {vdd} 17061n 0 18060n 0 18061n {vdd} 19060n {vdd}
+ 19061n 0 20560n 0 20561n {vdd} 21560n {vdd} 21561n 0 22560n 0 22561n {vdd} 23560n {vdd}
+ 23561n 0 25060n 0 25061n {vdd} 26060n {vdd} 26061n 0 27060n 0 27061n {vdd} 28060n {vdd}
+ 28061n 0 29560n 0 29561n {vdd} 30560n {vdd} 30561n 0 31560n 0 31561n {vdd} 32560n {vdd}
+ 32561n 0 34060n 0 34061n {vdd} 35060n {vdd} 35061n 0 36060n 0 36061n {vdd} 37060n {vdd}
+ 37061n 0 38560n 0 38561n {vdd} 39560n {vdd} 39561n 0 40560n 0 40561n {vdd} 41560n {vdd}
+ 41561n 0 43060n 0 43061n {vdd} 44060n {vdd} 44061n 0 45060n 0 45061n {vdd} 46060n {vdd}
+ 46061n 0 47560n 0 47561n {vdd} 48560n {vdd} 48561n 0 49560n 0 49561n {vdd} 50560n {vdd}
+ 50561n 0 52060n 0 52061n {vdd} 53060n {vdd} 53061n 0 54060n 0 54061n {vdd} 55060n {vdd}
+ 55061n 0 56560n 0 56561n {vdd} 57560n {vdd} 57561n 0 58560n 0 58561n {vdd} 59560n {vdd}
+ 59561n 0 61060n 0 61061n {vdd} 62060n {vdd} 62061n 0 63060n 0 63061n {vdd} 64060n {vdd}
+ 64061n 0 65560n 0 65561n {vdd} 66560n {vdd} 66561n 0 67560n 0 67561n {vdd} 68560n {vdd}
+ 68561n 0 70060n 0 70061n {vdd} 71060n {vdd} 71061n 0 72060n 0 72061n {vdd} 73060n {vdd}
+ 73061n 0 74560n 0 74561n {vdd} 75560n {vdd} 75561n 0 76560n 0 76561n {vdd} 77560n {vdd}
+ 77561n 0 79060n 0 79061n {vdd} 80060n {vdd} 80061n 0 81060n 0 81061n {vdd} 82060n {vdd}
+ 82061n 0 83560n 0 83561n {vdd} 84560n {vdd} 84561n 0 85560n 0 85561n {vdd} 86560n {vdd}
+ 86561n 0 88060n 0 88061n {vdd} 89060n {vdd} 89061n 0 90060n 0 90061n {vdd} 91060n {vdd}
+ 91061n 0 92560n 0 92561n {vdd} 93560n {vdd} 93561n 0 94560n 0 94561n {vdd} 95560n {vdd}
+ 95561n 0 97060n 0 97061n {vdd} 98060n {vdd} 98061n 0 99060n 0 99061n {vdd} 100060n {vdd}
+ 100061n 0 101560n 0 101561n {vdd} 102560n {vdd} 102561n 0 103560n 0 103561n {vdd} 104560n {vdd}
+ 104561n 0 106060n 0 106061n {vdd} 107060n {vdd} 107061n 0 108060n 0 108061n {vdd} 109060n {vdd}
+ 109061n 0 110560n 0 110561n {vdd} 111560n {vdd} 111561n 0 112560n 0 112561n {vdd} 113560n {vdd}
+ 113561n 0 115060n 0 115061n {vdd} 116060n {vdd} 116061n 0 117060n 0 117061n {vdd} 118060n {vdd}
+ 118061n 0 119560n 0 119561n {vdd} 120560n {vdd} 120561n 0 121560n 0 121561n {vdd} 122560n {vdd}
+ 122561n 0 124060n 0 124061n {vdd} 125060n {vdd} 125061n 0 126060n 0 126061n {vdd} 127060n {vdd}
+ 127061n 0 128560n 0 128561n {vdd} 129560n {vdd} 129561n 0 130560n 0 130561n {vdd} 131560n {vdd}
+ 131561n 0 133060n 0 133061n {vdd} 134060n {vdd} 134061n 0 135060n 0 135061n {vdd} 136060n {vdd}
+ 136061n 0 137560n 0 137561n {vdd} 138560n {vdd} 138561n 0 139560n 0 139561n {vdd} 140560n {vdd}
+ 140561n 0 142060n 0 142061n {vdd} 143060n {vdd} 143061n 0 144060n 0 144061n {vdd})
vcode2 code2 0 pwl(
+ 0 0 3560n 0 3561n {vdd} 5560n {vdd} 5561n 0 8060n 0 8061n {vdd} 10060n {vdd}
+ 10061n 0 12560n 0 12561n {vdd} 14560n {vdd} 14561n 0 17060n 0 17061n {vdd} 19060n {vdd}
+ 19061n 0 21560n 0 21561n {vdd} 23560n {vdd} 23561n 0 26060n 0 26061n {vdd} 28060n {vdd}
+ 28061n 0 30560n 0 30561n {vdd} 32560n {vdd} 32561n 0 35060n 0 35061n {vdd} 37060n {vdd}
+ 37061n 0 39560n 0 39561n {vdd} 41560n {vdd} 41561n 0 44060n 0 44061n {vdd} 46060n {vdd}
+ 46061n 0 48560n 0 48561n {vdd} 50560n {vdd} 50561n 0 53060n 0 53061n {vdd} 55060n {vdd}
+ 55061n 0 57560n 0 57561n {vdd} 59560n {vdd} 59561n 0 62060n 0 62061n {vdd} 64060n {vdd}
+ 64061n 0 66560n 0 66561n {vdd} 68560n {vdd} 68561n 0 71060n 0 71061n {vdd} 73060n {vdd}
+ 73061n 0 75560n 0 75561n {vdd} 77560n {vdd} 77561n 0 80060n 0 80061n {vdd} 82060n {vdd}
+ 82061n 0 84560n 0 84561n {vdd} 86560n {vdd} 86561n 0 89060n 0 89061n {vdd} 91060n {vdd}
+ 91061n 0 93560n 0 93561n {vdd} 95560n {vdd} 95561n 0 98060n 0 98061n {vdd} 100060n {vdd}
+ 100061n 0 102560n 0 102561n {vdd} 104560n {vdd} 104561n 0 107060n 0 107061n {vdd} 109060n {vdd}
+ 109061n 0 111560n 0 111561n {vdd} 113560n {vdd} 113561n 0 116060n 0 116061n {vdd} 118060n {vdd}
+ 118061n 0 120560n 0 120561n {vdd} 122560n {vdd} 122561n 0 125060n 0 125061n {vdd} 127060n {vdd}
+ 127061n 0 129560n 0 129561n {vdd} 131560n {vdd} 131561n 0 134060n 0 134061n {vdd} 136060n {vdd}
+ 136061n 0 138560n 0 138561n {vdd} 140560n {vdd} 140561n 0 143060n 0 143061n {vdd})
vcode3 code3 0 pwl(
+ 0 0 5560n 0 5561n {vdd} 10060n {vdd} 10061n 0 14560n 0 14561n {vdd} 19060n {vdd}
+ 19061n 0 23560n 0 23561n {vdd} 28060n {vdd} 28061n 0 32560n 0 32561n {vdd} 37060n {vdd}
+ 37061n 0 41560n 0 41561n {vdd} 46060n {vdd} 46061n 0 50560n 0 50561n {vdd} 55060n {vdd}
+ 55061n 0 59560n 0 59561n {vdd} 64060n {vdd} 64061n 0 68560n 0 68561n {vdd} 73060n {vdd}
+ 73061n 0 77560n 0 77561n {vdd} 82060n {vdd} 82061n 0 86560n 0 86561n {vdd} 91060n {vdd}
+ 91061n 0 95560n 0 95561n {vdd} 100060n {vdd} 100061n 0 104560n 0 104561n {vdd} 109060n {vdd}
+ 109061n 0 113560n 0 113561n {vdd} 118060n {vdd} 118061n 0 122560n 0 122561n {vdd} 127060n {vdd}
+ 127061n 0 131560n 0 131561n {vdd} 136060n {vdd} 136061n 0 140560n 0 140561n {vdd})
vcode4 code4 0 pwl(
+ 0 0 10060n 0 10061n {vdd} 19060n {vdd} 19061n 0 28060n 0 28061n {vdd} 37060n {vdd}
+ 37061n 0 46060n 0 46061n {vdd} 55060n {vdd} 55061n 0 64060n 0 64061n {vdd} 73060n {vdd}
+ 73061n 0 82060n 0 82061n {vdd} 91060n {vdd} 91061n 0 100060n 0 100061n {vdd} 109060n {vdd}
+ 109061n 0 118060n 0 118061n {vdd} 127060n {vdd} 127061n 0 136060n 0 136061n {vdd})
vcode5 code5 0 pwl(
+ 0 0 19060n 0 19061n {vdd} 37060n {vdd} 37061n 0 55060n 0 55061n {vdd} 73060n {vdd}
+ 73061n 0 91060n 0 91061n {vdd} 109060n {vdd} 109061n 0 127060n 0 127061n {vdd})
vcode6 code6 0 pwl(
+ 0 0 37060n 0 37061n {vdd} 73060n {vdd} 73061n 0 109060n 0 109061n {vdd})
vcode7 code7 0 pwl(
+ 0 0 73060n 0 73061n {vdd})
vin vin 0 pwl(
+ 0 0.6 600n 0.6 601n 0.9 1100n 0.9 1101n 0.3 1600n 0.3 1601n 0.6 2100n 0.6
+ 2101n 0.9 2600n 0.9 2601n 0.3 3100n 0.3 3101n 0.9 3600n 0.9 3601n 0.3 4100n 0.3
+ 4101n 0.9 4600n 0.9 4601n 0.3 5100n 0.3 5101n 0.9 5600n 0.9 5601n 0.3 6100n 0.3
+ 6101n 0.6 6600n 0.6 6601n 0.9 7100n 0.9 7101n 0.3 7600n 0.3 7601n 0.9 8100n 0.9
+ 8101n 0.3 8600n 0.3 8601n 0.9 9100n 0.9 9101n 0.3 9600n 0.3 9601n 0.9 10100n 0.9
+ 10101n 0.3 10600n 0.3 10601n 0.6 11100n 0.6 11101n 0.9 11600n 0.9 11601n 0.3 12100n 0.3
+ 12101n 0.9 12600n 0.9 12601n 0.3 13100n 0.3 13101n 0.9 13600n 0.9 13601n 0.3 14100n 0.3
+ 14101n 0.9 14600n 0.9 14601n 0.3 15100n 0.3 15101n 0.6 15600n 0.6 15601n 0.9 16100n 0.9
+ 16101n 0.3 16600n 0.3 16601n 0.9 17100n 0.9 17101n 0.3 17600n 0.3 17601n 0.9 18100n 0.9
+ 18101n 0.3 18600n 0.3 18601n 0.9 19100n 0.9 19101n 0.3 19600n 0.3 19601n 0.6 20100n 0.6
+ 20101n 0.9 20600n 0.9 20601n 0.3 21100n 0.3 21101n 0.9 21600n 0.9 21601n 0.3 22100n 0.3
+ 22101n 0.9 22600n 0.9 22601n 0.3 23100n 0.3 23101n 0.9 23600n 0.9 23601n 0.3 24100n 0.3
+ 24101n 0.6 24600n 0.6 24601n 0.9 25100n 0.9 25101n 0.3 25600n 0.3 25601n 0.9 26100n 0.9
+ 26101n 0.3 26600n 0.3 26601n 0.9 27100n 0.9 27101n 0.3 27600n 0.3 27601n 0.9 28100n 0.9
+ 28101n 0.3 28600n 0.3 28601n 0.6 29100n 0.6 29101n 0.9 29600n 0.9 29601n 0.3 30100n 0.3
+ 30101n 0.9 30600n 0.9 30601n 0.3 31100n 0.3 31101n 0.9 31600n 0.9 31601n 0.3 32100n 0.3
+ 32101n 0.9 32600n 0.9 32601n 0.3 33100n 0.3 33101n 0.6 33600n 0.6 33601n 0.9 34100n 0.9
+ 34101n 0.3 34600n 0.3 34601n 0.9 35100n 0.9 35101n 0.3 35600n 0.3 35601n 0.9 36100n 0.9
+ 36101n 0.3 36600n 0.3 36601n 0.9 37100n 0.9 37101n 0.3 37600n 0.3 37601n 0.6 38100n 0.6
+ 38101n 0.9 38600n 0.9 38601n 0.3 39100n 0.3 39101n 0.9 39600n 0.9 39601n 0.3 40100n 0.3
+ 40101n 0.9 40600n 0.9 40601n 0.3 41100n 0.3 41101n 0.9 41600n 0.9 41601n 0.3 42100n 0.3
+ 42101n 0.6 42600n 0.6 42601n 0.9 43100n 0.9 43101n 0.3 43600n 0.3 43601n 0.9 44100n 0.9
+ 44101n 0.3 44600n 0.3 44601n 0.9 45100n 0.9 45101n 0.3 45600n 0.3 45601n 0.9 46100n 0.9
+ 46101n 0.3 46600n 0.3 46601n 0.6 47100n 0.6 47101n 0.9 47600n 0.9 47601n 0.3 48100n 0.3
+ 48101n 0.9 48600n 0.9 48601n 0.3 49100n 0.3 49101n 0.9 49600n 0.9 49601n 0.3 50100n 0.3
+ 50101n 0.9 50600n 0.9 50601n 0.3 51100n 0.3 51101n 0.6 51600n 0.6 51601n 0.9 52100n 0.9
+ 52101n 0.3 52600n 0.3 52601n 0.9 53100n 0.9 53101n 0.3 53600n 0.3 53601n 0.9 54100n 0.9
+ 54101n 0.3 54600n 0.3 54601n 0.9 55100n 0.9 55101n 0.3 55600n 0.3 55601n 0.6 56100n 0.6
+ 56101n 0.9 56600n 0.9 56601n 0.3 57100n 0.3 57101n 0.9 57600n 0.9 57601n 0.3 58100n 0.3
+ 58101n 0.9 58600n 0.9 58601n 0.3 59100n 0.3 59101n 0.9 59600n 0.9 59601n 0.3 60100n 0.3
+ 60101n 0.6 60600n 0.6 60601n 0.9 61100n 0.9 61101n 0.3 61600n 0.3 61601n 0.9 62100n 0.9
+ 62101n 0.3 62600n 0.3 62601n 0.9 63100n 0.9 63101n 0.3 63600n 0.3 63601n 0.9 64100n 0.9
+ 64101n 0.3 64600n 0.3 64601n 0.6 65100n 0.6 65101n 0.9 65600n 0.9 65601n 0.3 66100n 0.3
+ 66101n 0.9 66600n 0.9 66601n 0.3 67100n 0.3 67101n 0.9 67600n 0.9 67601n 0.3 68100n 0.3
+ 68101n 0.9 68600n 0.9 68601n 0.3 69100n 0.3 69101n 0.6 69600n 0.6 69601n 0.9 70100n 0.9
+ 70101n 0.3 70600n 0.3 70601n 0.9 71100n 0.9 71101n 0.3 71600n 0.3 71601n 0.9 72100n 0.9
+ 72101n 0.3 72600n 0.3 72601n 0.9 73100n 0.9 73101n 0.3 73600n 0.3 73601n 0.6 74100n 0.6
+ 74101n 0.9 74600n 0.9 74601n 0.3 75100n 0.3 75101n 0.9 75600n 0.9 75601n 0.3 76100n 0.3
+ 76101n 0.9 76600n 0.9 76601n 0.3 77100n 0.3 77101n 0.9 77600n 0.9 77601n 0.3 78100n 0.3
+ 78101n 0.6 78600n 0.6 78601n 0.9 79100n 0.9 79101n 0.3 79600n 0.3 79601n 0.9 80100n 0.9
+ 80101n 0.3 80600n 0.3 80601n 0.9 81100n 0.9 81101n 0.3 81600n 0.3 81601n 0.9 82100n 0.9
+ 82101n 0.3 82600n 0.3 82601n 0.6 83100n 0.6 83101n 0.9 83600n 0.9 83601n 0.3 84100n 0.3
+ 84101n 0.9 84600n 0.9 84601n 0.3 85100n 0.3 85101n 0.9 85600n 0.9 85601n 0.3 86100n 0.3
+ 86101n 0.9 86600n 0.9 86601n 0.3 87100n 0.3 87101n 0.6 87600n 0.6 87601n 0.9 88100n 0.9
+ 88101n 0.3 88600n 0.3 88601n 0.9 89100n 0.9 89101n 0.3 89600n 0.3 89601n 0.9 90100n 0.9
+ 90101n 0.3 90600n 0.3 90601n 0.9 91100n 0.9 91101n 0.3 91600n 0.3 91601n 0.6 92100n 0.6
+ 92101n 0.9 92600n 0.9 92601n 0.3 93100n 0.3 93101n 0.9 93600n 0.9 93601n 0.3 94100n 0.3
+ 94101n 0.9 94600n 0.9 94601n 0.3 95100n 0.3 95101n 0.9 95600n 0.9 95601n 0.3 96100n 0.3
+ 96101n 0.6 96600n 0.6 96601n 0.9 97100n 0.9 97101n 0.3 97600n 0.3 97601n 0.9 98100n 0.9
+ 98101n 0.3 98600n 0.3 98601n 0.9 99100n 0.9 99101n 0.3 99600n 0.3 99601n 0.9 100100n 0.9
+ 100101n 0.3 100600n 0.3 100601n 0.6 101100n 0.6 101101n 0.9 101600n 0.9 101601n 0.3 102100n 0.3
+ 102101n 0.9 102600n 0.9 102601n 0.3 103100n 0.3 103101n 0.9 103600n 0.9 103601n 0.3 104100n 0.3
+ 104101n 0.9 104600n 0.9 104601n 0.3 105100n 0.3 105101n 0.6 105600n 0.6 105601n 0.9 106100n 0.9
+ 106101n 0.3 106600n 0.3 106601n 0.9 107100n 0.9 107101n 0.3 107600n 0.3 107601n 0.9 108100n 0.9
+ 108101n 0.3 108600n 0.3 108601n 0.9 109100n 0.9 109101n 0.3 109600n 0.3 109601n 0.6 110100n 0.6
+ 110101n 0.9 110600n 0.9 110601n 0.3 111100n 0.3 111101n 0.9 111600n 0.9 111601n 0.3 112100n 0.3
+ 112101n 0.9 112600n 0.9 112601n 0.3 113100n 0.3 113101n 0.9 113600n 0.9 113601n 0.3 114100n 0.3
+ 114101n 0.6 114600n 0.6 114601n 0.9 115100n 0.9 115101n 0.3 115600n 0.3 115601n 0.9 116100n 0.9
+ 116101n 0.3 116600n 0.3 116601n 0.9 117100n 0.9 117101n 0.3 117600n 0.3 117601n 0.9 118100n 0.9
+ 118101n 0.3 118600n 0.3 118601n 0.6 119100n 0.6 119101n 0.9 119600n 0.9 119601n 0.3 120100n 0.3
+ 120101n 0.9 120600n 0.9 120601n 0.3 121100n 0.3 121101n 0.9 121600n 0.9 121601n 0.3 122100n 0.3
+ 122101n 0.9 122600n 0.9 122601n 0.3 123100n 0.3 123101n 0.6 123600n 0.6 123601n 0.9 124100n 0.9
+ 124101n 0.3 124600n 0.3 124601n 0.9 125100n 0.9 125101n 0.3 125600n 0.3 125601n 0.9 126100n 0.9
+ 126101n 0.3 126600n 0.3 126601n 0.9 127100n 0.9 127101n 0.3 127600n 0.3 127601n 0.6 128100n 0.6
+ 128101n 0.9 128600n 0.9 128601n 0.3 129100n 0.3 129101n 0.9 129600n 0.9 129601n 0.3 130100n 0.3
+ 130101n 0.9 130600n 0.9 130601n 0.3 131100n 0.3 131101n 0.9 131600n 0.9 131601n 0.3 132100n 0.3
+ 132101n 0.6 132600n 0.6 132601n 0.9 133100n 0.9 133101n 0.3 133600n 0.3 133601n 0.9 134100n 0.9
+ 134101n 0.3 134600n 0.3 134601n 0.9 135100n 0.9 135101n 0.3 135600n 0.3 135601n 0.9 136100n 0.9
+ 136101n 0.3 136600n 0.3 136601n 0.6 137100n 0.6 137101n 0.9 137600n 0.9 137601n 0.3 138100n 0.3
+ 138101n 0.9 138600n 0.9 138601n 0.3 139100n 0.3 139101n 0.9 139600n 0.9 139601n 0.3 140100n 0.3
+ 140101n 0.9 140600n 0.9 140601n 0.3 141100n 0.3 141101n 0.6 141600n 0.6 141601n 0.9 142100n 0.9
+ 142101n 0.3 142600n 0.3 142601n 0.9 143100n 0.9 143101n 0.3 143600n 0.3 143601n 0.9 144100n 0.9
+ 144101n 0.3 144600n 0.3 144601n 0.9)
vrst rst 0 pwl(
+ 0 {vdd} 520n {vdd} 521n 0 1752n 0 1753n {vdd} 2020n {vdd} 2021n 0 6252n 0
+ 6253n {vdd} 6520n {vdd} 6521n 0 10752n 0 10753n {vdd} 11020n {vdd} 11021n 0 15252n 0
+ 15253n {vdd} 15520n {vdd} 15521n 0 19752n 0 19753n {vdd} 20020n {vdd} 20021n 0 24252n 0
+ 24253n {vdd} 24520n {vdd} 24521n 0 28752n 0 28753n {vdd} 29020n {vdd} 29021n 0 33252n 0
+ 33253n {vdd} 33520n {vdd} 33521n 0 37752n 0 37753n {vdd} 38020n {vdd} 38021n 0 42252n 0
+ 42253n {vdd} 42520n {vdd} 42521n 0 46752n 0 46753n {vdd} 47020n {vdd} 47021n 0 51252n 0
+ 51253n {vdd} 51520n {vdd} 51521n 0 55752n 0 55753n {vdd} 56020n {vdd} 56021n 0 60252n 0
+ 60253n {vdd} 60520n {vdd} 60521n 0 64752n 0 64753n {vdd} 65020n {vdd} 65021n 0 69252n 0
+ 69253n {vdd} 69520n {vdd} 69521n 0 73752n 0 73753n {vdd} 74020n {vdd} 74021n 0 78252n 0
+ 78253n {vdd} 78520n {vdd} 78521n 0 82752n 0 82753n {vdd} 83020n {vdd} 83021n 0 87252n 0
+ 87253n {vdd} 87520n {vdd} 87521n 0 91752n 0 91753n {vdd} 92020n {vdd} 92021n 0 96252n 0
+ 96253n {vdd} 96520n {vdd} 96521n 0 100752n 0 100753n {vdd} 101020n {vdd} 101021n 0 105252n 0
+ 105253n {vdd} 105520n {vdd} 105521n 0 109752n 0 109753n {vdd} 110020n {vdd} 110021n 0 114252n 0
+ 114253n {vdd} 114520n {vdd} 114521n 0 118752n 0 118753n {vdd} 119020n {vdd} 119021n 0 123252n 0
+ 123253n {vdd} 123520n {vdd} 123521n 0 127752n 0 127753n {vdd} 128020n {vdd} 128021n 0 132252n 0
+ 132253n {vdd} 132520n {vdd} 132521n 0 136752n 0 136753n {vdd} 137020n {vdd} 137021n 0 141252n 0
+ 141253n {vdd} 141520n {vdd} 141521n 0)

* The per-period steps moved by under 5 uV between a 10 ns and a 0.5 ns maximum step.
.option reltol=1e-4
.control
tran 1n 145250n 0 10n
set wr_singlescale
set wr_vecnames
wrdata coef_sweep.dat v(out) v(vin)
.endc

.end
