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

* 2 MHz, phase 1 with CLK low and phase 2 with CLK high, 1 ns edges
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)

* 274 periods of 500 ns; codes, VIN and RST by period
vcode0 code0 0 pwl(
+ 0 0 1560n 0 1561n {vdd} 2560n {vdd} 2561n 0 3060n 0 3061n {vdd} 3560n {vdd}
+ 3561n 0 4060n 0 4061n {vdd} 4560n {vdd} 4561n 0 5060n 0 5061n {vdd} 5560n {vdd}
+ 5561n 0 6060n 0 6061n {vdd} 6560n {vdd} 6561n 0 7060n 0 7061n {vdd} 7560n {vdd}
+ 7561n 0 8060n 0 8061n {vdd} 8560n {vdd} 8561n 0 9060n 0 9061n {vdd} 9560n {vdd}
+ 9561n 0 10060n 0 10061n {vdd} 11060n {vdd} 11061n 0 11560n 0 11561n {vdd} 12060n {vdd}
+ 12061n 0 12560n 0 12561n {vdd} 13060n {vdd} 13061n 0 13560n 0 13561n {vdd} 14060n {vdd}
+ 14061n 0 14560n 0 14561n {vdd} 15060n {vdd} 15061n 0 15560n 0 15561n {vdd} 16060n {vdd}
+ 16061n 0 16560n 0 16561n {vdd} 17060n {vdd} 17061n 0 17560n 0 17561n {vdd} 18060n {vdd}
+ 18061n 0 18560n 0 18561n {vdd} 19560n {vdd} 19561n 0 20060n 0 20061n {vdd} 20560n {vdd}
+ 20561n 0 21060n 0 21061n {vdd} 21560n {vdd} 21561n 0 22060n 0 22061n {vdd} 22560n {vdd}
+ 22561n 0 23060n 0 23061n {vdd} 23560n {vdd} 23561n 0 24060n 0 24061n {vdd} 24560n {vdd}
+ 24561n 0 25060n 0 25061n {vdd} 25560n {vdd} 25561n 0 26060n 0 26061n {vdd} 26560n {vdd}
+ 26561n 0 27060n 0 27061n {vdd} 28060n {vdd} 28061n 0 28560n 0 28561n {vdd} 29060n {vdd}
+ 29061n 0 29560n 0 29561n {vdd} 30060n {vdd} 30061n 0 30560n 0 30561n {vdd} 31060n {vdd}
+ 31061n 0 31560n 0 31561n {vdd} 32060n {vdd} 32061n 0 32560n 0 32561n {vdd} 33060n {vdd}
+ 33061n 0 33560n 0 33561n {vdd} 34060n {vdd} 34061n 0 34560n 0 34561n {vdd} 35060n {vdd}
+ 35061n 0 35560n 0 35561n {vdd} 36560n {vdd} 36561n 0 37060n 0 37061n {vdd} 37560n {vdd}
+ 37561n 0 38060n 0 38061n {vdd} 38560n {vdd} 38561n 0 39060n 0 39061n {vdd} 39560n {vdd}
+ 39561n 0 40060n 0 40061n {vdd} 40560n {vdd} 40561n 0 41060n 0 41061n {vdd} 41560n {vdd}
+ 41561n 0 42060n 0 42061n {vdd} 42560n {vdd} 42561n 0 43060n 0 43061n {vdd} 43560n {vdd}
+ 43561n 0 44060n 0 44061n {vdd} 45060n {vdd} 45061n 0 45560n 0 45561n {vdd} 46060n {vdd}
+ 46061n 0 46560n 0 46561n {vdd} 47060n {vdd} 47061n 0 47560n 0 47561n {vdd} 48060n {vdd}
+ 48061n 0 48560n 0 48561n {vdd} 49060n {vdd} 49061n 0 49560n 0 49561n {vdd} 50060n {vdd}
+ 50061n 0 50560n 0 50561n {vdd} 51060n {vdd} 51061n 0 51560n 0 51561n {vdd} 52060n {vdd}
+ 52061n 0 52560n 0 52561n {vdd} 53560n {vdd} 53561n 0 54060n 0 54061n {vdd} 54560n {vdd}
+ 54561n 0 55060n 0 55061n {vdd} 55560n {vdd} 55561n 0 56060n 0 56061n {vdd} 56560n {vdd}
+ 56561n 0 57060n 0 57061n {vdd} 57560n {vdd} 57561n 0 58060n 0 58061n {vdd} 58560n {vdd}
+ 58561n 0 59060n 0 59061n {vdd} 59560n {vdd} 59561n 0 60060n 0 60061n {vdd} 60560n {vdd}
+ 60561n 0 61060n 0 61061n {vdd} 62060n {vdd} 62061n 0 62560n 0 62561n {vdd} 63060n {vdd}
+ 63061n 0 63560n 0 63561n {vdd} 64060n {vdd} 64061n 0 64560n 0 64561n {vdd} 65060n {vdd}
+ 65061n 0 65560n 0 65561n {vdd} 66060n {vdd} 66061n 0 66560n 0 66561n {vdd} 67060n {vdd}
+ 67061n 0 67560n 0 67561n {vdd} 68060n {vdd} 68061n 0 68560n 0 68561n {vdd} 69060n {vdd}
+ 69061n 0 69560n 0 69561n {vdd} 70560n {vdd} 70561n 0 71060n 0 71061n {vdd} 71560n {vdd}
+ 71561n 0 72060n 0 72061n {vdd} 72560n {vdd} 72561n 0 73060n 0 73061n {vdd} 73560n {vdd}
+ 73561n 0 74060n 0 74061n {vdd} 74560n {vdd} 74561n 0 75060n 0 75061n {vdd} 75560n {vdd}
+ 75561n 0 76060n 0 76061n {vdd} 76560n {vdd} 76561n 0 77060n 0 77061n {vdd} 77560n {vdd}
+ 77561n 0 78060n 0 78061n {vdd} 79060n {vdd} 79061n 0 79560n 0 79561n {vdd} 80060n {vdd}
+ 80061n 0 80560n 0 80561n {vdd} 81060n {vdd} 81061n 0 81560n 0 81561n {vdd} 82060n {vdd}
+ 82061n 0 82560n 0 82561n {vdd} 83060n {vdd} 83061n 0 83560n 0 83561n {vdd} 84060n {vdd}
+ 84061n 0 84560n 0 84561n {vdd} 85060n {vdd} 85061n 0 85560n 0 85561n {vdd} 86060n {vdd}
+ 86061n 0 86560n 0 86561n {vdd} 87560n {vdd} 87561n 0 88060n 0 88061n {vdd} 88560n {vdd}
+ 88561n 0 89060n 0 89061n {vdd} 89560n {vdd} 89561n 0 90060n 0 90061n {vdd} 90560n {vdd}
+ 90561n 0 91060n 0 91061n {vdd} 91560n {vdd} 91561n 0 92060n 0 92061n {vdd} 92560n {vdd}
+ 92561n 0 93060n 0 93061n {vdd} 93560n {vdd} 93561n 0 94060n 0 94061n {vdd} 94560n {vdd}
+ 94561n 0 95060n 0 95061n {vdd} 96060n {vdd} 96061n 0 96560n 0 96561n {vdd} 97060n {vdd}
+ 97061n 0 97560n 0 97561n {vdd} 98060n {vdd} 98061n 0 98560n 0 98561n {vdd} 99060n {vdd}
+ 99061n 0 99560n 0 99561n {vdd} 100060n {vdd} 100061n 0 100560n 0 100561n {vdd} 101060n {vdd}
+ 101061n 0 101560n 0 101561n {vdd} 102060n {vdd} 102061n 0 102560n 0 102561n {vdd} 103060n {vdd}
+ 103061n 0 103560n 0 103561n {vdd} 104560n {vdd} 104561n 0 105060n 0 105061n {vdd} 105560n {vdd}
+ 105561n 0 106060n 0 106061n {vdd} 106560n {vdd} 106561n 0 107060n 0 107061n {vdd} 107560n {vdd}
+ 107561n 0 108060n 0 108061n {vdd} 108560n {vdd} 108561n 0 109060n 0 109061n {vdd} 109560n {vdd}
+ 109561n 0 110060n 0 110061n {vdd} 110560n {vdd} 110561n 0 111060n 0 111061n {vdd} 111560n {vdd}
+ 111561n 0 112060n 0 112061n {vdd} 113060n {vdd} 113061n 0 113560n 0 113561n {vdd} 114060n {vdd}
+ 114061n 0 114560n 0 114561n {vdd} 115060n {vdd} 115061n 0 115560n 0 115561n {vdd} 116060n {vdd}
+ 116061n 0 116560n 0 116561n {vdd} 117060n {vdd} 117061n 0 117560n 0 117561n {vdd} 118060n {vdd}
+ 118061n 0 118560n 0 118561n {vdd} 119060n {vdd} 119061n 0 119560n 0 119561n {vdd} 120060n {vdd}
+ 120061n 0 120560n 0 120561n {vdd} 121560n {vdd} 121561n 0 122060n 0 122061n {vdd} 122560n {vdd}
+ 122561n 0 123060n 0 123061n {vdd} 123560n {vdd} 123561n 0 124060n 0 124061n {vdd} 124560n {vdd}
+ 124561n 0 125060n 0 125061n {vdd} 125560n {vdd} 125561n 0 126060n 0 126061n {vdd} 126560n {vdd}
+ 126561n 0 127060n 0 127061n {vdd} 127560n {vdd} 127561n 0 128060n 0 128061n {vdd} 128560n {vdd}
+ 128561n 0 129060n 0 129061n {vdd} 130060n {vdd} 130061n 0 130560n 0 130561n {vdd} 131060n {vdd}
+ 131061n 0 131560n 0 131561n {vdd} 132060n {vdd} 132061n 0 132560n 0 132561n {vdd} 133060n {vdd}
+ 133061n 0 133560n 0 133561n {vdd} 134060n {vdd} 134061n 0 134560n 0 134561n {vdd} 135060n {vdd}
+ 135061n 0 135560n 0 135561n {vdd} 136060n {vdd} 136061n 0 136560n 0 136561n {vdd})
vcode1 code1 0 pwl(
+ 0 0 2560n 0 2561n {vdd} 3560n {vdd} 3561n 0 4560n 0 4561n {vdd} 5560n {vdd}
+ 5561n 0 6560n 0 6561n {vdd} 7560n {vdd} 7561n 0 8560n 0 8561n {vdd} 9560n {vdd}
+ 9561n 0 11060n 0 11061n {vdd} 12060n {vdd} 12061n 0 13060n 0 13061n {vdd} 14060n {vdd}
+ 14061n 0 15060n 0 15061n {vdd} 16060n {vdd} 16061n 0 17060n 0 17061n {vdd} 18060n {vdd}
+ 18061n 0 19560n 0 19561n {vdd} 20560n {vdd} 20561n 0 21560n 0 21561n {vdd} 22560n {vdd}
+ 22561n 0 23560n 0 23561n {vdd} 24560n {vdd} 24561n 0 25560n 0 25561n {vdd} 26560n {vdd}
+ 26561n 0 28060n 0 28061n {vdd} 29060n {vdd} 29061n 0 30060n 0 30061n {vdd} 31060n {vdd}
+ 31061n 0 32060n 0 32061n {vdd} 33060n {vdd} 33061n 0 34060n 0 34061n {vdd} 35060n {vdd}
+ 35061n 0 36560n 0 36561n {vdd} 37560n {vdd} 37561n 0 38560n 0 38561n {vdd} 39560n {vdd}
+ 39561n 0 40560n 0 40561n {vdd} 41560n {vdd} 41561n 0 42560n 0 42561n {vdd} 43560n {vdd}
+ 43561n 0 45060n 0 45061n {vdd} 46060n {vdd} 46061n 0 47060n 0 47061n {vdd} 48060n {vdd}
+ 48061n 0 49060n 0 49061n {vdd} 50060n {vdd} 50061n 0 51060n 0 51061n {vdd} 52060n {vdd}
+ 52061n 0 53560n 0 53561n {vdd} 54560n {vdd} 54561n 0 55560n 0 55561n {vdd} 56560n {vdd}
+ 56561n 0 57560n 0 57561n {vdd} 58560n {vdd} 58561n 0 59560n 0 59561n {vdd} 60560n {vdd}
+ 60561n 0 62060n 0 62061n {vdd} 63060n {vdd} 63061n 0 64060n 0 64061n {vdd} 65060n {vdd}
+ 65061n 0 66060n 0 66061n {vdd} 67060n {vdd} 67061n 0 68060n 0 68061n {vdd} 69060n {vdd}
+ 69061n 0 70560n 0 70561n {vdd} 71560n {vdd} 71561n 0 72560n 0 72561n {vdd} 73560n {vdd}
+ 73561n 0 74560n 0 74561n {vdd} 75560n {vdd} 75561n 0 76560n 0 76561n {vdd} 77560n {vdd}
+ 77561n 0 79060n 0 79061n {vdd} 80060n {vdd} 80061n 0 81060n 0 81061n {vdd} 82060n {vdd}
+ 82061n 0 83060n 0 83061n {vdd} 84060n {vdd} 84061n 0 85060n 0 85061n {vdd} 86060n {vdd}
+ 86061n 0 87560n 0 87561n {vdd} 88560n {vdd} 88561n 0 89560n 0 89561n {vdd} 90560n {vdd}
+ 90561n 0 91560n 0 91561n {vdd} 92560n {vdd} 92561n 0 93560n 0 93561n {vdd} 94560n {vdd}
+ 94561n 0 96060n 0 96061n {vdd} 97060n {vdd} 97061n 0 98060n 0 98061n {vdd} 99060n {vdd}
+ 99061n 0 100060n 0 100061n {vdd} 101060n {vdd} 101061n 0 102060n 0 102061n {vdd} 103060n {vdd}
+ 103061n 0 104560n 0 104561n {vdd} 105560n {vdd} 105561n 0 106560n 0 106561n {vdd} 107560n {vdd}
+ 107561n 0 108560n 0 108561n {vdd} 109560n {vdd} 109561n 0 110560n 0 110561n {vdd} 111560n {vdd}
+ 111561n 0 113060n 0 113061n {vdd} 114060n {vdd} 114061n 0 115060n 0 115061n {vdd} 116060n {vdd}
+ 116061n 0 117060n 0 117061n {vdd} 118060n {vdd} 118061n 0 119060n 0 119061n {vdd} 120060n {vdd}
+ 120061n 0 121560n 0 121561n {vdd} 122560n {vdd} 122561n 0 123560n 0 123561n {vdd} 124560n {vdd}
+ 124561n 0 125560n 0 125561n {vdd} 126560n {vdd} 126561n 0 127560n 0 127561n {vdd} 128560n {vdd}
+ 128561n 0 130060n 0 130061n {vdd} 131060n {vdd} 131061n 0 132060n 0 132061n {vdd} 133060n {vdd}
+ 133061n 0 134060n 0 134061n {vdd} 135060n {vdd} 135061n 0 136060n 0 136061n {vdd})
vcode2 code2 0 pwl(
+ 0 0 3560n 0 3561n {vdd} 5560n {vdd} 5561n 0 7560n 0 7561n {vdd} 9560n {vdd}
+ 9561n 0 12060n 0 12061n {vdd} 14060n {vdd} 14061n 0 16060n 0 16061n {vdd} 18060n {vdd}
+ 18061n 0 20560n 0 20561n {vdd} 22560n {vdd} 22561n 0 24560n 0 24561n {vdd} 26560n {vdd}
+ 26561n 0 29060n 0 29061n {vdd} 31060n {vdd} 31061n 0 33060n 0 33061n {vdd} 35060n {vdd}
+ 35061n 0 37560n 0 37561n {vdd} 39560n {vdd} 39561n 0 41560n 0 41561n {vdd} 43560n {vdd}
+ 43561n 0 46060n 0 46061n {vdd} 48060n {vdd} 48061n 0 50060n 0 50061n {vdd} 52060n {vdd}
+ 52061n 0 54560n 0 54561n {vdd} 56560n {vdd} 56561n 0 58560n 0 58561n {vdd} 60560n {vdd}
+ 60561n 0 63060n 0 63061n {vdd} 65060n {vdd} 65061n 0 67060n 0 67061n {vdd} 69060n {vdd}
+ 69061n 0 71560n 0 71561n {vdd} 73560n {vdd} 73561n 0 75560n 0 75561n {vdd} 77560n {vdd}
+ 77561n 0 80060n 0 80061n {vdd} 82060n {vdd} 82061n 0 84060n 0 84061n {vdd} 86060n {vdd}
+ 86061n 0 88560n 0 88561n {vdd} 90560n {vdd} 90561n 0 92560n 0 92561n {vdd} 94560n {vdd}
+ 94561n 0 97060n 0 97061n {vdd} 99060n {vdd} 99061n 0 101060n 0 101061n {vdd} 103060n {vdd}
+ 103061n 0 105560n 0 105561n {vdd} 107560n {vdd} 107561n 0 109560n 0 109561n {vdd} 111560n {vdd}
+ 111561n 0 114060n 0 114061n {vdd} 116060n {vdd} 116061n 0 118060n 0 118061n {vdd} 120060n {vdd}
+ 120061n 0 122560n 0 122561n {vdd} 124560n {vdd} 124561n 0 126560n 0 126561n {vdd} 128560n {vdd}
+ 128561n 0 131060n 0 131061n {vdd} 133060n {vdd} 133061n 0 135060n 0 135061n {vdd})
vcode3 code3 0 pwl(
+ 0 0 5560n 0 5561n {vdd} 9560n {vdd} 9561n 0 14060n 0 14061n {vdd} 18060n {vdd}
+ 18061n 0 22560n 0 22561n {vdd} 26560n {vdd} 26561n 0 31060n 0 31061n {vdd} 35060n {vdd}
+ 35061n 0 39560n 0 39561n {vdd} 43560n {vdd} 43561n 0 48060n 0 48061n {vdd} 52060n {vdd}
+ 52061n 0 56560n 0 56561n {vdd} 60560n {vdd} 60561n 0 65060n 0 65061n {vdd} 69060n {vdd}
+ 69061n 0 73560n 0 73561n {vdd} 77560n {vdd} 77561n 0 82060n 0 82061n {vdd} 86060n {vdd}
+ 86061n 0 90560n 0 90561n {vdd} 94560n {vdd} 94561n 0 99060n 0 99061n {vdd} 103060n {vdd}
+ 103061n 0 107560n 0 107561n {vdd} 111560n {vdd} 111561n 0 116060n 0 116061n {vdd} 120060n {vdd}
+ 120061n 0 124560n 0 124561n {vdd} 128560n {vdd} 128561n 0 133060n 0 133061n {vdd})
vcode4 code4 0 pwl(
+ 0 0 9560n 0 9561n {vdd} 18060n {vdd} 18061n 0 26560n 0 26561n {vdd} 35060n {vdd}
+ 35061n 0 43560n 0 43561n {vdd} 52060n {vdd} 52061n 0 60560n 0 60561n {vdd} 69060n {vdd}
+ 69061n 0 77560n 0 77561n {vdd} 86060n {vdd} 86061n 0 94560n 0 94561n {vdd} 103060n {vdd}
+ 103061n 0 111560n 0 111561n {vdd} 120060n {vdd} 120061n 0 128560n 0 128561n {vdd})
vcode5 code5 0 pwl(
+ 0 0 18060n 0 18061n {vdd} 35060n {vdd} 35061n 0 52060n 0 52061n {vdd} 69060n {vdd}
+ 69061n 0 86060n 0 86061n {vdd} 103060n {vdd} 103061n 0 120060n 0 120061n {vdd})
vcode6 code6 0 pwl(
+ 0 0 35060n 0 35061n {vdd} 69060n {vdd} 69061n 0 103060n 0 103061n {vdd})
vcode7 code7 0 pwl(
+ 0 0 69060n 0 69061n {vdd})
vin vin 0 pwl(
+ 0 0.6 600n 0.6 601n 0.9 1100n 0.9 1101n 0.3 1600n 0.3 1601n 0.6 2100n 0.6
+ 2101n 0.9 2600n 0.9 2601n 0.3 3100n 0.3 3101n 0.9 3600n 0.9 3601n 0.3 4100n 0.3
+ 4101n 0.9 4600n 0.9 4601n 0.3 5100n 0.3 5101n 0.9 5600n 0.9 5601n 0.3 6100n 0.3
+ 6101n 0.9 6600n 0.9 6601n 0.3 7100n 0.3 7101n 0.9 7600n 0.9 7601n 0.3 8100n 0.3
+ 8101n 0.9 8600n 0.9 8601n 0.3 9100n 0.3 9101n 0.9 9600n 0.9 9601n 0.3 10100n 0.3
+ 10101n 0.6 10600n 0.6 10601n 0.9 11100n 0.9 11101n 0.3 11600n 0.3 11601n 0.9 12100n 0.9
+ 12101n 0.3 12600n 0.3 12601n 0.9 13100n 0.9 13101n 0.3 13600n 0.3 13601n 0.9 14100n 0.9
+ 14101n 0.3 14600n 0.3 14601n 0.9 15100n 0.9 15101n 0.3 15600n 0.3 15601n 0.9 16100n 0.9
+ 16101n 0.3 16600n 0.3 16601n 0.9 17100n 0.9 17101n 0.3 17600n 0.3 17601n 0.9 18100n 0.9
+ 18101n 0.3 18600n 0.3 18601n 0.6 19100n 0.6 19101n 0.9 19600n 0.9 19601n 0.3 20100n 0.3
+ 20101n 0.9 20600n 0.9 20601n 0.3 21100n 0.3 21101n 0.9 21600n 0.9 21601n 0.3 22100n 0.3
+ 22101n 0.9 22600n 0.9 22601n 0.3 23100n 0.3 23101n 0.9 23600n 0.9 23601n 0.3 24100n 0.3
+ 24101n 0.9 24600n 0.9 24601n 0.3 25100n 0.3 25101n 0.9 25600n 0.9 25601n 0.3 26100n 0.3
+ 26101n 0.9 26600n 0.9 26601n 0.3 27100n 0.3 27101n 0.6 27600n 0.6 27601n 0.9 28100n 0.9
+ 28101n 0.3 28600n 0.3 28601n 0.9 29100n 0.9 29101n 0.3 29600n 0.3 29601n 0.9 30100n 0.9
+ 30101n 0.3 30600n 0.3 30601n 0.9 31100n 0.9 31101n 0.3 31600n 0.3 31601n 0.9 32100n 0.9
+ 32101n 0.3 32600n 0.3 32601n 0.9 33100n 0.9 33101n 0.3 33600n 0.3 33601n 0.9 34100n 0.9
+ 34101n 0.3 34600n 0.3 34601n 0.9 35100n 0.9 35101n 0.3 35600n 0.3 35601n 0.6 36100n 0.6
+ 36101n 0.9 36600n 0.9 36601n 0.3 37100n 0.3 37101n 0.9 37600n 0.9 37601n 0.3 38100n 0.3
+ 38101n 0.9 38600n 0.9 38601n 0.3 39100n 0.3 39101n 0.9 39600n 0.9 39601n 0.3 40100n 0.3
+ 40101n 0.9 40600n 0.9 40601n 0.3 41100n 0.3 41101n 0.9 41600n 0.9 41601n 0.3 42100n 0.3
+ 42101n 0.9 42600n 0.9 42601n 0.3 43100n 0.3 43101n 0.9 43600n 0.9 43601n 0.3 44100n 0.3
+ 44101n 0.6 44600n 0.6 44601n 0.9 45100n 0.9 45101n 0.3 45600n 0.3 45601n 0.9 46100n 0.9
+ 46101n 0.3 46600n 0.3 46601n 0.9 47100n 0.9 47101n 0.3 47600n 0.3 47601n 0.9 48100n 0.9
+ 48101n 0.3 48600n 0.3 48601n 0.9 49100n 0.9 49101n 0.3 49600n 0.3 49601n 0.9 50100n 0.9
+ 50101n 0.3 50600n 0.3 50601n 0.9 51100n 0.9 51101n 0.3 51600n 0.3 51601n 0.9 52100n 0.9
+ 52101n 0.3 52600n 0.3 52601n 0.6 53100n 0.6 53101n 0.9 53600n 0.9 53601n 0.3 54100n 0.3
+ 54101n 0.9 54600n 0.9 54601n 0.3 55100n 0.3 55101n 0.9 55600n 0.9 55601n 0.3 56100n 0.3
+ 56101n 0.9 56600n 0.9 56601n 0.3 57100n 0.3 57101n 0.9 57600n 0.9 57601n 0.3 58100n 0.3
+ 58101n 0.9 58600n 0.9 58601n 0.3 59100n 0.3 59101n 0.9 59600n 0.9 59601n 0.3 60100n 0.3
+ 60101n 0.9 60600n 0.9 60601n 0.3 61100n 0.3 61101n 0.6 61600n 0.6 61601n 0.9 62100n 0.9
+ 62101n 0.3 62600n 0.3 62601n 0.9 63100n 0.9 63101n 0.3 63600n 0.3 63601n 0.9 64100n 0.9
+ 64101n 0.3 64600n 0.3 64601n 0.9 65100n 0.9 65101n 0.3 65600n 0.3 65601n 0.9 66100n 0.9
+ 66101n 0.3 66600n 0.3 66601n 0.9 67100n 0.9 67101n 0.3 67600n 0.3 67601n 0.9 68100n 0.9
+ 68101n 0.3 68600n 0.3 68601n 0.9 69100n 0.9 69101n 0.3 69600n 0.3 69601n 0.6 70100n 0.6
+ 70101n 0.9 70600n 0.9 70601n 0.3 71100n 0.3 71101n 0.9 71600n 0.9 71601n 0.3 72100n 0.3
+ 72101n 0.9 72600n 0.9 72601n 0.3 73100n 0.3 73101n 0.9 73600n 0.9 73601n 0.3 74100n 0.3
+ 74101n 0.9 74600n 0.9 74601n 0.3 75100n 0.3 75101n 0.9 75600n 0.9 75601n 0.3 76100n 0.3
+ 76101n 0.9 76600n 0.9 76601n 0.3 77100n 0.3 77101n 0.9 77600n 0.9 77601n 0.3 78100n 0.3
+ 78101n 0.6 78600n 0.6 78601n 0.9 79100n 0.9 79101n 0.3 79600n 0.3 79601n 0.9 80100n 0.9
+ 80101n 0.3 80600n 0.3 80601n 0.9 81100n 0.9 81101n 0.3 81600n 0.3 81601n 0.9 82100n 0.9
+ 82101n 0.3 82600n 0.3 82601n 0.9 83100n 0.9 83101n 0.3 83600n 0.3 83601n 0.9 84100n 0.9
+ 84101n 0.3 84600n 0.3 84601n 0.9 85100n 0.9 85101n 0.3 85600n 0.3 85601n 0.9 86100n 0.9
+ 86101n 0.3 86600n 0.3 86601n 0.6 87100n 0.6 87101n 0.9 87600n 0.9 87601n 0.3 88100n 0.3
+ 88101n 0.9 88600n 0.9 88601n 0.3 89100n 0.3 89101n 0.9 89600n 0.9 89601n 0.3 90100n 0.3
+ 90101n 0.9 90600n 0.9 90601n 0.3 91100n 0.3 91101n 0.9 91600n 0.9 91601n 0.3 92100n 0.3
+ 92101n 0.9 92600n 0.9 92601n 0.3 93100n 0.3 93101n 0.9 93600n 0.9 93601n 0.3 94100n 0.3
+ 94101n 0.9 94600n 0.9 94601n 0.3 95100n 0.3 95101n 0.6 95600n 0.6 95601n 0.9 96100n 0.9
+ 96101n 0.3 96600n 0.3 96601n 0.9 97100n 0.9 97101n 0.3 97600n 0.3 97601n 0.9 98100n 0.9
+ 98101n 0.3 98600n 0.3 98601n 0.9 99100n 0.9 99101n 0.3 99600n 0.3 99601n 0.9 100100n 0.9
+ 100101n 0.3 100600n 0.3 100601n 0.9 101100n 0.9 101101n 0.3 101600n 0.3 101601n 0.9 102100n 0.9
+ 102101n 0.3 102600n 0.3 102601n 0.9 103100n 0.9 103101n 0.3 103600n 0.3 103601n 0.6 104100n 0.6
+ 104101n 0.9 104600n 0.9 104601n 0.3 105100n 0.3 105101n 0.9 105600n 0.9 105601n 0.3 106100n 0.3
+ 106101n 0.9 106600n 0.9 106601n 0.3 107100n 0.3 107101n 0.9 107600n 0.9 107601n 0.3 108100n 0.3
+ 108101n 0.9 108600n 0.9 108601n 0.3 109100n 0.3 109101n 0.9 109600n 0.9 109601n 0.3 110100n 0.3
+ 110101n 0.9 110600n 0.9 110601n 0.3 111100n 0.3 111101n 0.9 111600n 0.9 111601n 0.3 112100n 0.3
+ 112101n 0.6 112600n 0.6 112601n 0.9 113100n 0.9 113101n 0.3 113600n 0.3 113601n 0.9 114100n 0.9
+ 114101n 0.3 114600n 0.3 114601n 0.9 115100n 0.9 115101n 0.3 115600n 0.3 115601n 0.9 116100n 0.9
+ 116101n 0.3 116600n 0.3 116601n 0.9 117100n 0.9 117101n 0.3 117600n 0.3 117601n 0.9 118100n 0.9
+ 118101n 0.3 118600n 0.3 118601n 0.9 119100n 0.9 119101n 0.3 119600n 0.3 119601n 0.9 120100n 0.9
+ 120101n 0.3 120600n 0.3 120601n 0.6 121100n 0.6 121101n 0.9 121600n 0.9 121601n 0.3 122100n 0.3
+ 122101n 0.9 122600n 0.9 122601n 0.3 123100n 0.3 123101n 0.9 123600n 0.9 123601n 0.3 124100n 0.3
+ 124101n 0.9 124600n 0.9 124601n 0.3 125100n 0.3 125101n 0.9 125600n 0.9 125601n 0.3 126100n 0.3
+ 126101n 0.9 126600n 0.9 126601n 0.3 127100n 0.3 127101n 0.9 127600n 0.9 127601n 0.3 128100n 0.3
+ 128101n 0.9 128600n 0.9 128601n 0.3 129100n 0.3 129101n 0.6 129600n 0.6 129601n 0.9 130100n 0.9
+ 130101n 0.3 130600n 0.3 130601n 0.9 131100n 0.9 131101n 0.3 131600n 0.3 131601n 0.9 132100n 0.9
+ 132101n 0.3 132600n 0.3 132601n 0.9 133100n 0.9 133101n 0.3 133600n 0.3 133601n 0.9 134100n 0.9
+ 134101n 0.3 134600n 0.3 134601n 0.9 135100n 0.9 135101n 0.3 135600n 0.3 135601n 0.9 136100n 0.9
+ 136101n 0.3 136600n 0.3 136601n 0.9)
vrst rst 0 pwl(
+ 0 {vdd} 520n {vdd} 521n 0 1752n 0 1753n {vdd} 2020n {vdd} 2021n 0 10252n 0
+ 10253n {vdd} 10520n {vdd} 10521n 0 18752n 0 18753n {vdd} 19020n {vdd} 19021n 0 27252n 0
+ 27253n {vdd} 27520n {vdd} 27521n 0 35752n 0 35753n {vdd} 36020n {vdd} 36021n 0 44252n 0
+ 44253n {vdd} 44520n {vdd} 44521n 0 52752n 0 52753n {vdd} 53020n {vdd} 53021n 0 61252n 0
+ 61253n {vdd} 61520n {vdd} 61521n 0 69752n 0 69753n {vdd} 70020n {vdd} 70021n 0 78252n 0
+ 78253n {vdd} 78520n {vdd} 78521n 0 86752n 0 86753n {vdd} 87020n {vdd} 87021n 0 95252n 0
+ 95253n {vdd} 95520n {vdd} 95521n 0 103752n 0 103753n {vdd} 104020n {vdd} 104021n 0 112252n 0
+ 112253n {vdd} 112520n {vdd} 112521n 0 120752n 0 120753n {vdd} 121020n {vdd} 121021n 0 129252n 0
+ 129253n {vdd} 129520n {vdd} 129521n 0)

* reltol 1e-5 moved no coefficient by more than 0.003 LSB, a 0.5 ns maximum step none by more than
* 0.005 LSB, and trtol 10 in place of 7 none by more than 0.002 LSB. A 20 ns step with 1 ns CLK
* edges, against 10 ns and 0.2 ns, moved none by more than 0.018 LSB and took 14 % less time.
.option reltol=1e-4 trtol=10
.control
tran 1n 137250n 0 20n
set wr_singlescale
set wr_vecnames
wrdata coef_sweep.dat v(out) v(vin)
.endc

.end
