.subckt ctrlbuf cal_in cal_loop cal_sense tap tapb sig sigb loop loopb sense senseb follow followb vdd vss
* INPUT GATES AND SIGNAL GATES
xin_inv1_n in_b cal_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; restores the sequencer's edge
xin_inv1_p in_b cal_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin_inv2_n in_t in_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xin_inv2_p in_t in_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sig is off once sig is low and sigb is high
xsig_sense_n sigb_low sigb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1        ; weak pull-down, trips only near the high rail
xsig_sense_p sigb_low sigb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsig_off_pa sig_off_stack sig vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; series PMOS trip low
xsig_off_pb sig_off sigb_low sig_off_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsig_off_na sig_off sig vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsig_off_nb sig_off sigb_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsig_delay1_n sig_off1 sig_off vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1      ; long L delay, gap over 100 ps at ff_hot
xsig_delay1_p sig_off1 sig_off vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xsig_delay2_n sig_off_late sig_off1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xsig_delay2_p sig_off_late sig_off1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1

* tap is off once tap is low and tapb is high
xtap_sense_n tapb_low tapb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xtap_sense_p tapb_low tapb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtap_off_pa tap_off_stack tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtap_off_pb tap_off tapb_low tap_off_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtap_off_na tap_off tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtap_off_nb tap_off tapb_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtap_delay1_n tap_off1 tap_off vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xtap_delay1_p tap_off1 tap_off vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xtap_delay2_n tap_off_late tap_off1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xtap_delay2_p tap_off_late tap_off1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1

* tap turns on with cal_in high and sig off
xtap_on_pa tap_on_b in_t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtap_on_pb tap_on_b sig_off_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtap_on_na tap_on_b in_t tap_on_stack vss sg13_lv_nmos w=2u l=0.13u ng=2
xtap_on_nb tap_on_stack sig_off_late vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xtap_pre_n tap_on tap_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtap_pre_p tap_on tap_on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtap_drive_n tap tap_on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=4            ; 150 fF in under 300 ps at ss_cold
xtap_drive_p tap tap_on_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
xtapb_drive_n tapb tap_on vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xtapb_drive_p tapb tap_on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8

* sig turns on with cal_in low and tap off
xsig_on_pa sig_on_b in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsig_on_pb sig_on_b tap_off_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsig_on_na sig_on_b in_b sig_on_stack vss sg13_lv_nmos w=2u l=0.13u ng=2
xsig_on_nb sig_on_stack tap_off_late vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xsig_pre_n sig_on sig_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsig_pre_p sig_on sig_on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsig_drive_n sig sig_on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xsig_drive_p sig sig_on_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
xsigb_drive_n sigb sig_on vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xsigb_drive_p sigb sig_on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8

* LOOP GATES
xloop_inv_n loop_n cal_loop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xloop_inv_p loop_n cal_loop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xloop_pre_n loop_t loop_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xloop_pre_p loop_t loop_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xloop_drive_n loop loop_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2           ; 50 fF in under 300 ps at ss_cold
xloop_drive_p loop loop_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
xloopb_drive_n loopb loop_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
xloopb_drive_p loopb loop_t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3

* SENSE AND FOLLOW
xsense_inv1_n sense_in_b cal_sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsense_inv1_p sense_in_b cal_sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsense_inv2_n sense_in_t sense_in_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsense_inv2_p sense_in_t sense_in_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* follow is off once follow is low and followb is high
xfollow_sense_n followb_low followb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xfollow_sense_p followb_low followb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xfollow_off_pa follow_off_stack follow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xfollow_off_pb follow_off followb_low follow_off_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xfollow_off_na follow_off follow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfollow_off_nb follow_off followb_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfollow_delay1_n follow_off1 follow_off vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xfollow_delay1_p follow_off1 follow_off vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xfollow_delay2_n follow_off_late follow_off1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xfollow_delay2_p follow_off_late follow_off1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1

* sense is off once sense is low and senseb is high
xsense_sense_n senseb_low senseb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xsense_sense_p senseb_low senseb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsense_off_pa sense_off_stack sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsense_off_pb sense_off senseb_low sense_off_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsense_off_na sense_off sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsense_off_nb sense_off senseb_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsense_delay1_n sense_off1 sense_off vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xsense_delay1_p sense_off1 sense_off vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xsense_delay2_n sense_off_late sense_off1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xsense_delay2_p sense_off_late sense_off1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1

* sense turns on with cal_sense high and follow off
xsense_on_pa sense_on_b sense_in_t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsense_on_pb sense_on_b follow_off_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsense_on_na sense_on_b sense_in_t sense_on_stack vss sg13_lv_nmos w=2u l=0.13u ng=2
xsense_on_nb sense_on_stack follow_off_late vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xsense_pre_n sense_on sense_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsense_pre_p sense_on sense_on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsense_drive_n sense sense_on_b vss vss sg13_lv_nmos w=3u l=0.13u ng=3     ; 100 fF in under 300 ps at ss_cold
xsense_drive_p sense sense_on_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xsenseb_drive_n senseb sense_on vss vss sg13_lv_nmos w=3u l=0.13u ng=3
xsenseb_drive_p senseb sense_on vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6

* follow turns on with cal_sense low and sense off
xfollow_on_pa follow_on_b sense_in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xfollow_on_pb follow_on_b sense_off_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xfollow_on_na follow_on_b sense_in_b follow_on_stack vss sg13_lv_nmos w=2u l=0.13u ng=2
xfollow_on_nb follow_on_stack sense_off_late vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xfollow_pre_n follow_on follow_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfollow_pre_p follow_on follow_on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xfollow_drive_n follow follow_on_b vss vss sg13_lv_nmos w=3u l=0.13u ng=3
xfollow_drive_p follow follow_on_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xfollowb_drive_n followb follow_on vss vss sg13_lv_nmos w=3u l=0.13u ng=3
xfollowb_drive_p followb follow_on vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
.ends
