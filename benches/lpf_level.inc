* Input level of the filter in the pixel: one photoreceptor amplifier Vgs at
* IBPR plus one feedback Vgs at the mean photocurrent, from replica devices
* of the database's sizes (their model must match photoreceptor amplifier
* and feedback there). The 1 F capacitor keeps the replicas' own noise off
* the input. Node level is the filter's dc input.
iamplifier vdd pd {ibpr}
xamplifier pd pd vss vss sky130_fd_pr__nfet_01v8_lvt w={amplifier_w} l={amplifier_l}
epd pdcopy vss pd vss 1
ifeedback vdd level {photocurrent}
xfeedback level level pdcopy vss sky130_fd_pr__nfet_01v8_lvt w={feedback_w} l={feedback_l}
cquiet level vss 1
