* Source-admittance bank: DC block and five switched shunt arms

* One arm: MIM to a 5 um finger NMOS switch, with its own two-inverter driver.
* Put the MIM's bottom plate (MINUS) on the switch side, so its substrate load is switched out with the arm.
.subckt bank_arm node arm vdd vss cap_w=20u cap_l=20u fingers=20
XMdrive_n1 arm_n arm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive_p1 arm_n arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrive_n2 drive arm_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdrive_p2 drive arm_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* The gate resistor lets the switch gate float at RF. Without it Cgd loses signal into the driver.
Xgate drive gate vss rppd w=0.5u l=38u                    $ 20 kohm, 10 ns with the switch gate
Xcap node drain cap_cmim w={cap_w} l={cap_l}
XMswitch drain gate vss vss sg13_lv_nmos w={fingers*5u} l=0.13u ng={fingers}
+ as={5u*(0.68u+(fingers-2)*0.19u)} ad={fingers*0.95p} ps={2*(5u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*5.38u}
Xwire drain vss cparasitic c={0.01f*cap_w*cap_l*1e12+5f}   $ bottom plate, about 1% of the MIM, and 5 fF of wire
.ends bank_arm

* The same arm with an rppd in series, for the one lossy state.
.subckt bank_arm_rc node arm vdd vss cap_w=20u cap_l=20u fingers=20 res_w=10u res_l=2u
Xres node top vss rppd w={res_w} l={res_l}
Xarm top arm vdd vss bank_arm cap_w={cap_w} cap_l={cap_l} fingers={fingers}
.ends bank_arm_rc

.subckt bank pad plane arm1 arm2 arm3 arm4 arm5 vdd vss
Xdc plane pad cap_cmim w=69.5u l=69.5u                    $ Cdc 7.26 pF, through state 0.14 from Gamma_opt at tt
Xdc_plate pad vss cparasitic c=12f                        $ Cdc bottom plate estimate
* Arm values come from cells/bank_select.py (set candidate39 in cells/bank_select.txt).
* Each switch has Ron near 3% of its MIM's reactance at tt, so 1.4 times Ron at ss_hot barely moves the state.
Xarm1 pad arm1 vdd vss bank_arm cap_w=30.5u cap_l=30.5u fingers=94  $ 1.38 pF at the pad
Xarm2 pad arm2 vdd vss bank_arm_rc cap_w=10.5u cap_l=10.5u fingers=12 res_w=13.2u res_l=1u $ 0.17 pF with 25 ohm at the pad
Xarm3 plane arm3 vdd vss bank_arm cap_w=17.5u cap_l=17.5u fingers=32 $ 0.46 pF at the plane
Xarm4 pad arm4 vdd vss bank_arm cap_w=18u cap_l=18u fingers=34       $ 0.48 pF at the pad
Xarm5 plane arm5 vdd vss bank_arm cap_w=18.5u cap_l=18.5u fingers=36 $ 0.53 pF at the plane
.ends bank
