* ----------------------------------------------------------------------------
* otra_study_output_stage.spice    Class AB against class A output, fast_hot
* ----------------------------------------------------------------------------
* Study deck, never signed off. make study-output-stage runs it with the
* kit model path and the otra netlist built from the schematic filled in.

.lib PDK_MODELS/cornerMOShv.lib mos_ff
.lib PDK_MODELS/cornerRES.lib res_bcs
.lib PDK_MODELS/cornerCAP.lib cap_bcs
.include OTRA_NETLIST
.temp 125
.options num_threads=1

* Class A variant of the same cell: the output PMOS is a 105 uA source
* (1.5 times the 69 uA peak of OTRA B at the set point), and one Miller
* capacitor of 0.59 pF keeps Cp near that of the class AB cell
.subckt otra_class_a INP INN OUT REF IBIAS VDD VSS
XMBIAS IBIAS IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=2
XMSOURCEB VBN IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XMSINKB VBN VBN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
XRTOP VDD REF VSS rppd w=0.5u l=768u m=1 b=0
XRBOTTOM REF VSS VSS rppd w=0.5u l=768u m=1 b=0
XMSOURCEP INP IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=6
XMGATEP MIRRORP GATEP INP INP sg13_hv_pmos w=45u l=0.5u ng=1 m=1
XMCASCODEP MIRRORP ABN DIODEP VSS sg13_hv_nmos w=24u l=1u ng=1 m=1
XMDIODEP DIODEP MIRRORP VSS VSS sg13_hv_nmos w=32u l=4u ng=1 m=1
XMCOPYP ZN MIRRORP VSS VSS sg13_hv_nmos w=32u l=4u ng=1 m=1
XMTAILP TAILP IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XMREFP LOADP REF TAILP TAILP sg13_hv_pmos w=20u l=1u ng=1 m=1
XMSENSEP GATEP INP TAILP TAILP sg13_hv_pmos w=20u l=1u ng=1 m=1
XMLOADP LOADP LOADP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLOADOUTP GATEP LOADP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMSOURCEN INN IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=6
XMGATEN ZN GATEN INN INN sg13_hv_pmos w=45u l=0.5u ng=1 m=1
XMTAILN TAILN IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XMREFN LOADN REF TAILN TAILN sg13_hv_pmos w=20u l=1u ng=1 m=1
XMSENSEN GATEN INN TAILN TAILN sg13_hv_pmos w=20u l=1u ng=1 m=1
XMLOADN LOADN LOADN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLOADOUTN GATEN LOADN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMSTACKN ABN IBIAS VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMSHIFTN ABN ABN REPLICAN VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMREPLICAN REPLICAN REPLICAN VSS VSS sg13_hv_nmos w=4.25u l=0.5u ng=1 m=1
XMOUTN OUT ZN VSS VSS sg13_hv_nmos w=4.25u l=0.5u ng=1 m=16
XMOUTP OUT IBIAS VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=21
XCMILLERN OUT ZN cap_cmim w=19.8u l=19.8u m=1
.ends

* Both cells at 3.6 V with an ideal 10 uA bias, each held at mid-rail by
* R3 from OUT to INN, with 10 pF on the output
Vab vdd_ab 0 3.6
Va vdd_a 0 3.6
Iab ibias_ab 0 10u
Ia ibias_a 0 10u
Xab inp_ab inn_ab out_ab ref_ab ibias_ab vdd_ab 0 otra
Xa inp_a inn_a out_a ref_a ibias_a vdd_a 0 otra_class_a
Rab out_ab inn_ab 32.9k
Ra out_a inn_a 32.9k
Cab out_ab 0 10p
Ca out_a 0 10p

.control
op
let class_ab_supply_ua = -i(vab) * 1e6
let class_a_supply_ua = -i(va) * 1e6
let class_ab_gm2_ms = (@n.xab.xmoutn.nsg13_hv_nmos[gm] + @n.xab.xmoutp.nsg13_hv_pmos[gm]) * 1e3
let class_a_gm2_ms = @n.xa.xmoutn.nsg13_hv_nmos[gm] * 1e3
let class_ab_output_ua = @n.xab.xmoutn.nsg13_hv_nmos[ids] * 1e6
let class_a_output_ua = @n.xa.xmoutn.nsg13_hv_nmos[ids] * 1e6
print class_ab_supply_ua class_a_supply_ua class_ab_gm2_ms class_a_gm2_ms class_ab_output_ua class_a_output_ua
.endc
.end
