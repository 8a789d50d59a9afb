* Supply leakage of the two- and four-input multiplexers and of the kit's in every input state
* Written by benches/mux_leakage.py (python3 benches/mux_leakage.py > benches/mux_leakage.sp); do not edit.

* A state's digits are the levels of A0 A1 S, or of A0 A1 A2 A3 S0 S1, in that order.
* Each copy has a supply source of its own, which alone is counted. An input at 1 hangs on vhigh,
* so the gate current of a high input is left out, and that of a low input is in the supply's.
* Ours take A0 A1 S X or A0 A1 A2 A3 S0 S1 X, and the kit's take X first.
vhigh high 0 {vdd}

* CULVERT_MUX2_1
vmux21_s000 vdd_mux21_s000 0 {vdd}
xmux21_s000 0 0 0 x_mux21_s000 vdd_mux21_s000 0 culvert_mux2_1
vmux21_s001 vdd_mux21_s001 0 {vdd}
xmux21_s001 0 0 high x_mux21_s001 vdd_mux21_s001 0 culvert_mux2_1
vmux21_s010 vdd_mux21_s010 0 {vdd}
xmux21_s010 0 high 0 x_mux21_s010 vdd_mux21_s010 0 culvert_mux2_1
vmux21_s011 vdd_mux21_s011 0 {vdd}
xmux21_s011 0 high high x_mux21_s011 vdd_mux21_s011 0 culvert_mux2_1
vmux21_s100 vdd_mux21_s100 0 {vdd}
xmux21_s100 high 0 0 x_mux21_s100 vdd_mux21_s100 0 culvert_mux2_1
vmux21_s101 vdd_mux21_s101 0 {vdd}
xmux21_s101 high 0 high x_mux21_s101 vdd_mux21_s101 0 culvert_mux2_1
vmux21_s110 vdd_mux21_s110 0 {vdd}
xmux21_s110 high high 0 x_mux21_s110 vdd_mux21_s110 0 culvert_mux2_1
vmux21_s111 vdd_mux21_s111 0 {vdd}
xmux21_s111 high high high x_mux21_s111 vdd_mux21_s111 0 culvert_mux2_1

* CULVERT_MUX2_4
vmux24_s000 vdd_mux24_s000 0 {vdd}
xmux24_s000 0 0 0 x_mux24_s000 vdd_mux24_s000 0 culvert_mux2_4
vmux24_s001 vdd_mux24_s001 0 {vdd}
xmux24_s001 0 0 high x_mux24_s001 vdd_mux24_s001 0 culvert_mux2_4
vmux24_s010 vdd_mux24_s010 0 {vdd}
xmux24_s010 0 high 0 x_mux24_s010 vdd_mux24_s010 0 culvert_mux2_4
vmux24_s011 vdd_mux24_s011 0 {vdd}
xmux24_s011 0 high high x_mux24_s011 vdd_mux24_s011 0 culvert_mux2_4
vmux24_s100 vdd_mux24_s100 0 {vdd}
xmux24_s100 high 0 0 x_mux24_s100 vdd_mux24_s100 0 culvert_mux2_4
vmux24_s101 vdd_mux24_s101 0 {vdd}
xmux24_s101 high 0 high x_mux24_s101 vdd_mux24_s101 0 culvert_mux2_4
vmux24_s110 vdd_mux24_s110 0 {vdd}
xmux24_s110 high high 0 x_mux24_s110 vdd_mux24_s110 0 culvert_mux2_4
vmux24_s111 vdd_mux24_s111 0 {vdd}
xmux24_s111 high high high x_mux24_s111 vdd_mux24_s111 0 culvert_mux2_4

* CULVERT_MUX4_1
vmux41_s000000 vdd_mux41_s000000 0 {vdd}
xmux41_s000000 0 0 0 0 0 0 x_mux41_s000000 vdd_mux41_s000000 0 culvert_mux4_1
vmux41_s000001 vdd_mux41_s000001 0 {vdd}
xmux41_s000001 0 0 0 0 0 high x_mux41_s000001 vdd_mux41_s000001 0 culvert_mux4_1
vmux41_s000010 vdd_mux41_s000010 0 {vdd}
xmux41_s000010 0 0 0 0 high 0 x_mux41_s000010 vdd_mux41_s000010 0 culvert_mux4_1
vmux41_s000011 vdd_mux41_s000011 0 {vdd}
xmux41_s000011 0 0 0 0 high high x_mux41_s000011 vdd_mux41_s000011 0 culvert_mux4_1
vmux41_s000100 vdd_mux41_s000100 0 {vdd}
xmux41_s000100 0 0 0 high 0 0 x_mux41_s000100 vdd_mux41_s000100 0 culvert_mux4_1
vmux41_s000101 vdd_mux41_s000101 0 {vdd}
xmux41_s000101 0 0 0 high 0 high x_mux41_s000101 vdd_mux41_s000101 0 culvert_mux4_1
vmux41_s000110 vdd_mux41_s000110 0 {vdd}
xmux41_s000110 0 0 0 high high 0 x_mux41_s000110 vdd_mux41_s000110 0 culvert_mux4_1
vmux41_s000111 vdd_mux41_s000111 0 {vdd}
xmux41_s000111 0 0 0 high high high x_mux41_s000111 vdd_mux41_s000111 0 culvert_mux4_1
vmux41_s001000 vdd_mux41_s001000 0 {vdd}
xmux41_s001000 0 0 high 0 0 0 x_mux41_s001000 vdd_mux41_s001000 0 culvert_mux4_1
vmux41_s001001 vdd_mux41_s001001 0 {vdd}
xmux41_s001001 0 0 high 0 0 high x_mux41_s001001 vdd_mux41_s001001 0 culvert_mux4_1
vmux41_s001010 vdd_mux41_s001010 0 {vdd}
xmux41_s001010 0 0 high 0 high 0 x_mux41_s001010 vdd_mux41_s001010 0 culvert_mux4_1
vmux41_s001011 vdd_mux41_s001011 0 {vdd}
xmux41_s001011 0 0 high 0 high high x_mux41_s001011 vdd_mux41_s001011 0 culvert_mux4_1
vmux41_s001100 vdd_mux41_s001100 0 {vdd}
xmux41_s001100 0 0 high high 0 0 x_mux41_s001100 vdd_mux41_s001100 0 culvert_mux4_1
vmux41_s001101 vdd_mux41_s001101 0 {vdd}
xmux41_s001101 0 0 high high 0 high x_mux41_s001101 vdd_mux41_s001101 0 culvert_mux4_1
vmux41_s001110 vdd_mux41_s001110 0 {vdd}
xmux41_s001110 0 0 high high high 0 x_mux41_s001110 vdd_mux41_s001110 0 culvert_mux4_1
vmux41_s001111 vdd_mux41_s001111 0 {vdd}
xmux41_s001111 0 0 high high high high x_mux41_s001111 vdd_mux41_s001111 0 culvert_mux4_1
vmux41_s010000 vdd_mux41_s010000 0 {vdd}
xmux41_s010000 0 high 0 0 0 0 x_mux41_s010000 vdd_mux41_s010000 0 culvert_mux4_1
vmux41_s010001 vdd_mux41_s010001 0 {vdd}
xmux41_s010001 0 high 0 0 0 high x_mux41_s010001 vdd_mux41_s010001 0 culvert_mux4_1
vmux41_s010010 vdd_mux41_s010010 0 {vdd}
xmux41_s010010 0 high 0 0 high 0 x_mux41_s010010 vdd_mux41_s010010 0 culvert_mux4_1
vmux41_s010011 vdd_mux41_s010011 0 {vdd}
xmux41_s010011 0 high 0 0 high high x_mux41_s010011 vdd_mux41_s010011 0 culvert_mux4_1
vmux41_s010100 vdd_mux41_s010100 0 {vdd}
xmux41_s010100 0 high 0 high 0 0 x_mux41_s010100 vdd_mux41_s010100 0 culvert_mux4_1
vmux41_s010101 vdd_mux41_s010101 0 {vdd}
xmux41_s010101 0 high 0 high 0 high x_mux41_s010101 vdd_mux41_s010101 0 culvert_mux4_1
vmux41_s010110 vdd_mux41_s010110 0 {vdd}
xmux41_s010110 0 high 0 high high 0 x_mux41_s010110 vdd_mux41_s010110 0 culvert_mux4_1
vmux41_s010111 vdd_mux41_s010111 0 {vdd}
xmux41_s010111 0 high 0 high high high x_mux41_s010111 vdd_mux41_s010111 0 culvert_mux4_1
vmux41_s011000 vdd_mux41_s011000 0 {vdd}
xmux41_s011000 0 high high 0 0 0 x_mux41_s011000 vdd_mux41_s011000 0 culvert_mux4_1
vmux41_s011001 vdd_mux41_s011001 0 {vdd}
xmux41_s011001 0 high high 0 0 high x_mux41_s011001 vdd_mux41_s011001 0 culvert_mux4_1
vmux41_s011010 vdd_mux41_s011010 0 {vdd}
xmux41_s011010 0 high high 0 high 0 x_mux41_s011010 vdd_mux41_s011010 0 culvert_mux4_1
vmux41_s011011 vdd_mux41_s011011 0 {vdd}
xmux41_s011011 0 high high 0 high high x_mux41_s011011 vdd_mux41_s011011 0 culvert_mux4_1
vmux41_s011100 vdd_mux41_s011100 0 {vdd}
xmux41_s011100 0 high high high 0 0 x_mux41_s011100 vdd_mux41_s011100 0 culvert_mux4_1
vmux41_s011101 vdd_mux41_s011101 0 {vdd}
xmux41_s011101 0 high high high 0 high x_mux41_s011101 vdd_mux41_s011101 0 culvert_mux4_1
vmux41_s011110 vdd_mux41_s011110 0 {vdd}
xmux41_s011110 0 high high high high 0 x_mux41_s011110 vdd_mux41_s011110 0 culvert_mux4_1
vmux41_s011111 vdd_mux41_s011111 0 {vdd}
xmux41_s011111 0 high high high high high x_mux41_s011111 vdd_mux41_s011111 0 culvert_mux4_1
vmux41_s100000 vdd_mux41_s100000 0 {vdd}
xmux41_s100000 high 0 0 0 0 0 x_mux41_s100000 vdd_mux41_s100000 0 culvert_mux4_1
vmux41_s100001 vdd_mux41_s100001 0 {vdd}
xmux41_s100001 high 0 0 0 0 high x_mux41_s100001 vdd_mux41_s100001 0 culvert_mux4_1
vmux41_s100010 vdd_mux41_s100010 0 {vdd}
xmux41_s100010 high 0 0 0 high 0 x_mux41_s100010 vdd_mux41_s100010 0 culvert_mux4_1
vmux41_s100011 vdd_mux41_s100011 0 {vdd}
xmux41_s100011 high 0 0 0 high high x_mux41_s100011 vdd_mux41_s100011 0 culvert_mux4_1
vmux41_s100100 vdd_mux41_s100100 0 {vdd}
xmux41_s100100 high 0 0 high 0 0 x_mux41_s100100 vdd_mux41_s100100 0 culvert_mux4_1
vmux41_s100101 vdd_mux41_s100101 0 {vdd}
xmux41_s100101 high 0 0 high 0 high x_mux41_s100101 vdd_mux41_s100101 0 culvert_mux4_1
vmux41_s100110 vdd_mux41_s100110 0 {vdd}
xmux41_s100110 high 0 0 high high 0 x_mux41_s100110 vdd_mux41_s100110 0 culvert_mux4_1
vmux41_s100111 vdd_mux41_s100111 0 {vdd}
xmux41_s100111 high 0 0 high high high x_mux41_s100111 vdd_mux41_s100111 0 culvert_mux4_1
vmux41_s101000 vdd_mux41_s101000 0 {vdd}
xmux41_s101000 high 0 high 0 0 0 x_mux41_s101000 vdd_mux41_s101000 0 culvert_mux4_1
vmux41_s101001 vdd_mux41_s101001 0 {vdd}
xmux41_s101001 high 0 high 0 0 high x_mux41_s101001 vdd_mux41_s101001 0 culvert_mux4_1
vmux41_s101010 vdd_mux41_s101010 0 {vdd}
xmux41_s101010 high 0 high 0 high 0 x_mux41_s101010 vdd_mux41_s101010 0 culvert_mux4_1
vmux41_s101011 vdd_mux41_s101011 0 {vdd}
xmux41_s101011 high 0 high 0 high high x_mux41_s101011 vdd_mux41_s101011 0 culvert_mux4_1
vmux41_s101100 vdd_mux41_s101100 0 {vdd}
xmux41_s101100 high 0 high high 0 0 x_mux41_s101100 vdd_mux41_s101100 0 culvert_mux4_1
vmux41_s101101 vdd_mux41_s101101 0 {vdd}
xmux41_s101101 high 0 high high 0 high x_mux41_s101101 vdd_mux41_s101101 0 culvert_mux4_1
vmux41_s101110 vdd_mux41_s101110 0 {vdd}
xmux41_s101110 high 0 high high high 0 x_mux41_s101110 vdd_mux41_s101110 0 culvert_mux4_1
vmux41_s101111 vdd_mux41_s101111 0 {vdd}
xmux41_s101111 high 0 high high high high x_mux41_s101111 vdd_mux41_s101111 0 culvert_mux4_1
vmux41_s110000 vdd_mux41_s110000 0 {vdd}
xmux41_s110000 high high 0 0 0 0 x_mux41_s110000 vdd_mux41_s110000 0 culvert_mux4_1
vmux41_s110001 vdd_mux41_s110001 0 {vdd}
xmux41_s110001 high high 0 0 0 high x_mux41_s110001 vdd_mux41_s110001 0 culvert_mux4_1
vmux41_s110010 vdd_mux41_s110010 0 {vdd}
xmux41_s110010 high high 0 0 high 0 x_mux41_s110010 vdd_mux41_s110010 0 culvert_mux4_1
vmux41_s110011 vdd_mux41_s110011 0 {vdd}
xmux41_s110011 high high 0 0 high high x_mux41_s110011 vdd_mux41_s110011 0 culvert_mux4_1
vmux41_s110100 vdd_mux41_s110100 0 {vdd}
xmux41_s110100 high high 0 high 0 0 x_mux41_s110100 vdd_mux41_s110100 0 culvert_mux4_1
vmux41_s110101 vdd_mux41_s110101 0 {vdd}
xmux41_s110101 high high 0 high 0 high x_mux41_s110101 vdd_mux41_s110101 0 culvert_mux4_1
vmux41_s110110 vdd_mux41_s110110 0 {vdd}
xmux41_s110110 high high 0 high high 0 x_mux41_s110110 vdd_mux41_s110110 0 culvert_mux4_1
vmux41_s110111 vdd_mux41_s110111 0 {vdd}
xmux41_s110111 high high 0 high high high x_mux41_s110111 vdd_mux41_s110111 0 culvert_mux4_1
vmux41_s111000 vdd_mux41_s111000 0 {vdd}
xmux41_s111000 high high high 0 0 0 x_mux41_s111000 vdd_mux41_s111000 0 culvert_mux4_1
vmux41_s111001 vdd_mux41_s111001 0 {vdd}
xmux41_s111001 high high high 0 0 high x_mux41_s111001 vdd_mux41_s111001 0 culvert_mux4_1
vmux41_s111010 vdd_mux41_s111010 0 {vdd}
xmux41_s111010 high high high 0 high 0 x_mux41_s111010 vdd_mux41_s111010 0 culvert_mux4_1
vmux41_s111011 vdd_mux41_s111011 0 {vdd}
xmux41_s111011 high high high 0 high high x_mux41_s111011 vdd_mux41_s111011 0 culvert_mux4_1
vmux41_s111100 vdd_mux41_s111100 0 {vdd}
xmux41_s111100 high high high high 0 0 x_mux41_s111100 vdd_mux41_s111100 0 culvert_mux4_1
vmux41_s111101 vdd_mux41_s111101 0 {vdd}
xmux41_s111101 high high high high 0 high x_mux41_s111101 vdd_mux41_s111101 0 culvert_mux4_1
vmux41_s111110 vdd_mux41_s111110 0 {vdd}
xmux41_s111110 high high high high high 0 x_mux41_s111110 vdd_mux41_s111110 0 culvert_mux4_1
vmux41_s111111 vdd_mux41_s111111 0 {vdd}
xmux41_s111111 high high high high high high x_mux41_s111111 vdd_mux41_s111111 0 culvert_mux4_1

* SG13G2_MUX2_1
vkit_mux21_s000 vdd_kit_mux21_s000 0 {vdd}
xkit_mux21_s000 x_kit_mux21_s000 0 0 0 vdd_kit_mux21_s000 0 sg13g2_mux2_1
vkit_mux21_s001 vdd_kit_mux21_s001 0 {vdd}
xkit_mux21_s001 x_kit_mux21_s001 0 0 high vdd_kit_mux21_s001 0 sg13g2_mux2_1
vkit_mux21_s010 vdd_kit_mux21_s010 0 {vdd}
xkit_mux21_s010 x_kit_mux21_s010 0 high 0 vdd_kit_mux21_s010 0 sg13g2_mux2_1
vkit_mux21_s011 vdd_kit_mux21_s011 0 {vdd}
xkit_mux21_s011 x_kit_mux21_s011 0 high high vdd_kit_mux21_s011 0 sg13g2_mux2_1
vkit_mux21_s100 vdd_kit_mux21_s100 0 {vdd}
xkit_mux21_s100 x_kit_mux21_s100 high 0 0 vdd_kit_mux21_s100 0 sg13g2_mux2_1
vkit_mux21_s101 vdd_kit_mux21_s101 0 {vdd}
xkit_mux21_s101 x_kit_mux21_s101 high 0 high vdd_kit_mux21_s101 0 sg13g2_mux2_1
vkit_mux21_s110 vdd_kit_mux21_s110 0 {vdd}
xkit_mux21_s110 x_kit_mux21_s110 high high 0 vdd_kit_mux21_s110 0 sg13g2_mux2_1
vkit_mux21_s111 vdd_kit_mux21_s111 0 {vdd}
xkit_mux21_s111 x_kit_mux21_s111 high high high vdd_kit_mux21_s111 0 sg13g2_mux2_1

* SG13G2_MUX2_2
vkit_mux22_s000 vdd_kit_mux22_s000 0 {vdd}
xkit_mux22_s000 x_kit_mux22_s000 0 0 0 vdd_kit_mux22_s000 0 sg13g2_mux2_2
vkit_mux22_s001 vdd_kit_mux22_s001 0 {vdd}
xkit_mux22_s001 x_kit_mux22_s001 0 0 high vdd_kit_mux22_s001 0 sg13g2_mux2_2
vkit_mux22_s010 vdd_kit_mux22_s010 0 {vdd}
xkit_mux22_s010 x_kit_mux22_s010 0 high 0 vdd_kit_mux22_s010 0 sg13g2_mux2_2
vkit_mux22_s011 vdd_kit_mux22_s011 0 {vdd}
xkit_mux22_s011 x_kit_mux22_s011 0 high high vdd_kit_mux22_s011 0 sg13g2_mux2_2
vkit_mux22_s100 vdd_kit_mux22_s100 0 {vdd}
xkit_mux22_s100 x_kit_mux22_s100 high 0 0 vdd_kit_mux22_s100 0 sg13g2_mux2_2
vkit_mux22_s101 vdd_kit_mux22_s101 0 {vdd}
xkit_mux22_s101 x_kit_mux22_s101 high 0 high vdd_kit_mux22_s101 0 sg13g2_mux2_2
vkit_mux22_s110 vdd_kit_mux22_s110 0 {vdd}
xkit_mux22_s110 x_kit_mux22_s110 high high 0 vdd_kit_mux22_s110 0 sg13g2_mux2_2
vkit_mux22_s111 vdd_kit_mux22_s111 0 {vdd}
xkit_mux22_s111 x_kit_mux22_s111 high high high vdd_kit_mux22_s111 0 sg13g2_mux2_2

* SG13G2_MUX4_1
vkit_mux41_s000000 vdd_kit_mux41_s000000 0 {vdd}
xkit_mux41_s000000 x_kit_mux41_s000000 0 0 0 0 0 0 vdd_kit_mux41_s000000 0 sg13g2_mux4_1
vkit_mux41_s000001 vdd_kit_mux41_s000001 0 {vdd}
xkit_mux41_s000001 x_kit_mux41_s000001 0 0 0 0 0 high vdd_kit_mux41_s000001 0 sg13g2_mux4_1
vkit_mux41_s000010 vdd_kit_mux41_s000010 0 {vdd}
xkit_mux41_s000010 x_kit_mux41_s000010 0 0 0 0 high 0 vdd_kit_mux41_s000010 0 sg13g2_mux4_1
vkit_mux41_s000011 vdd_kit_mux41_s000011 0 {vdd}
xkit_mux41_s000011 x_kit_mux41_s000011 0 0 0 0 high high vdd_kit_mux41_s000011 0 sg13g2_mux4_1
vkit_mux41_s000100 vdd_kit_mux41_s000100 0 {vdd}
xkit_mux41_s000100 x_kit_mux41_s000100 0 0 0 high 0 0 vdd_kit_mux41_s000100 0 sg13g2_mux4_1
vkit_mux41_s000101 vdd_kit_mux41_s000101 0 {vdd}
xkit_mux41_s000101 x_kit_mux41_s000101 0 0 0 high 0 high vdd_kit_mux41_s000101 0 sg13g2_mux4_1
vkit_mux41_s000110 vdd_kit_mux41_s000110 0 {vdd}
xkit_mux41_s000110 x_kit_mux41_s000110 0 0 0 high high 0 vdd_kit_mux41_s000110 0 sg13g2_mux4_1
vkit_mux41_s000111 vdd_kit_mux41_s000111 0 {vdd}
xkit_mux41_s000111 x_kit_mux41_s000111 0 0 0 high high high vdd_kit_mux41_s000111 0 sg13g2_mux4_1
vkit_mux41_s001000 vdd_kit_mux41_s001000 0 {vdd}
xkit_mux41_s001000 x_kit_mux41_s001000 0 0 high 0 0 0 vdd_kit_mux41_s001000 0 sg13g2_mux4_1
vkit_mux41_s001001 vdd_kit_mux41_s001001 0 {vdd}
xkit_mux41_s001001 x_kit_mux41_s001001 0 0 high 0 0 high vdd_kit_mux41_s001001 0 sg13g2_mux4_1
vkit_mux41_s001010 vdd_kit_mux41_s001010 0 {vdd}
xkit_mux41_s001010 x_kit_mux41_s001010 0 0 high 0 high 0 vdd_kit_mux41_s001010 0 sg13g2_mux4_1
vkit_mux41_s001011 vdd_kit_mux41_s001011 0 {vdd}
xkit_mux41_s001011 x_kit_mux41_s001011 0 0 high 0 high high vdd_kit_mux41_s001011 0 sg13g2_mux4_1
vkit_mux41_s001100 vdd_kit_mux41_s001100 0 {vdd}
xkit_mux41_s001100 x_kit_mux41_s001100 0 0 high high 0 0 vdd_kit_mux41_s001100 0 sg13g2_mux4_1
vkit_mux41_s001101 vdd_kit_mux41_s001101 0 {vdd}
xkit_mux41_s001101 x_kit_mux41_s001101 0 0 high high 0 high vdd_kit_mux41_s001101 0 sg13g2_mux4_1
vkit_mux41_s001110 vdd_kit_mux41_s001110 0 {vdd}
xkit_mux41_s001110 x_kit_mux41_s001110 0 0 high high high 0 vdd_kit_mux41_s001110 0 sg13g2_mux4_1
vkit_mux41_s001111 vdd_kit_mux41_s001111 0 {vdd}
xkit_mux41_s001111 x_kit_mux41_s001111 0 0 high high high high vdd_kit_mux41_s001111 0 sg13g2_mux4_1
vkit_mux41_s010000 vdd_kit_mux41_s010000 0 {vdd}
xkit_mux41_s010000 x_kit_mux41_s010000 0 high 0 0 0 0 vdd_kit_mux41_s010000 0 sg13g2_mux4_1
vkit_mux41_s010001 vdd_kit_mux41_s010001 0 {vdd}
xkit_mux41_s010001 x_kit_mux41_s010001 0 high 0 0 0 high vdd_kit_mux41_s010001 0 sg13g2_mux4_1
vkit_mux41_s010010 vdd_kit_mux41_s010010 0 {vdd}
xkit_mux41_s010010 x_kit_mux41_s010010 0 high 0 0 high 0 vdd_kit_mux41_s010010 0 sg13g2_mux4_1
vkit_mux41_s010011 vdd_kit_mux41_s010011 0 {vdd}
xkit_mux41_s010011 x_kit_mux41_s010011 0 high 0 0 high high vdd_kit_mux41_s010011 0 sg13g2_mux4_1
vkit_mux41_s010100 vdd_kit_mux41_s010100 0 {vdd}
xkit_mux41_s010100 x_kit_mux41_s010100 0 high 0 high 0 0 vdd_kit_mux41_s010100 0 sg13g2_mux4_1
vkit_mux41_s010101 vdd_kit_mux41_s010101 0 {vdd}
xkit_mux41_s010101 x_kit_mux41_s010101 0 high 0 high 0 high vdd_kit_mux41_s010101 0 sg13g2_mux4_1
vkit_mux41_s010110 vdd_kit_mux41_s010110 0 {vdd}
xkit_mux41_s010110 x_kit_mux41_s010110 0 high 0 high high 0 vdd_kit_mux41_s010110 0 sg13g2_mux4_1
vkit_mux41_s010111 vdd_kit_mux41_s010111 0 {vdd}
xkit_mux41_s010111 x_kit_mux41_s010111 0 high 0 high high high vdd_kit_mux41_s010111 0 sg13g2_mux4_1
vkit_mux41_s011000 vdd_kit_mux41_s011000 0 {vdd}
xkit_mux41_s011000 x_kit_mux41_s011000 0 high high 0 0 0 vdd_kit_mux41_s011000 0 sg13g2_mux4_1
vkit_mux41_s011001 vdd_kit_mux41_s011001 0 {vdd}
xkit_mux41_s011001 x_kit_mux41_s011001 0 high high 0 0 high vdd_kit_mux41_s011001 0 sg13g2_mux4_1
vkit_mux41_s011010 vdd_kit_mux41_s011010 0 {vdd}
xkit_mux41_s011010 x_kit_mux41_s011010 0 high high 0 high 0 vdd_kit_mux41_s011010 0 sg13g2_mux4_1
vkit_mux41_s011011 vdd_kit_mux41_s011011 0 {vdd}
xkit_mux41_s011011 x_kit_mux41_s011011 0 high high 0 high high vdd_kit_mux41_s011011 0 sg13g2_mux4_1
vkit_mux41_s011100 vdd_kit_mux41_s011100 0 {vdd}
xkit_mux41_s011100 x_kit_mux41_s011100 0 high high high 0 0 vdd_kit_mux41_s011100 0 sg13g2_mux4_1
vkit_mux41_s011101 vdd_kit_mux41_s011101 0 {vdd}
xkit_mux41_s011101 x_kit_mux41_s011101 0 high high high 0 high vdd_kit_mux41_s011101 0 sg13g2_mux4_1
vkit_mux41_s011110 vdd_kit_mux41_s011110 0 {vdd}
xkit_mux41_s011110 x_kit_mux41_s011110 0 high high high high 0 vdd_kit_mux41_s011110 0 sg13g2_mux4_1
vkit_mux41_s011111 vdd_kit_mux41_s011111 0 {vdd}
xkit_mux41_s011111 x_kit_mux41_s011111 0 high high high high high vdd_kit_mux41_s011111 0 sg13g2_mux4_1
vkit_mux41_s100000 vdd_kit_mux41_s100000 0 {vdd}
xkit_mux41_s100000 x_kit_mux41_s100000 high 0 0 0 0 0 vdd_kit_mux41_s100000 0 sg13g2_mux4_1
vkit_mux41_s100001 vdd_kit_mux41_s100001 0 {vdd}
xkit_mux41_s100001 x_kit_mux41_s100001 high 0 0 0 0 high vdd_kit_mux41_s100001 0 sg13g2_mux4_1
vkit_mux41_s100010 vdd_kit_mux41_s100010 0 {vdd}
xkit_mux41_s100010 x_kit_mux41_s100010 high 0 0 0 high 0 vdd_kit_mux41_s100010 0 sg13g2_mux4_1
vkit_mux41_s100011 vdd_kit_mux41_s100011 0 {vdd}
xkit_mux41_s100011 x_kit_mux41_s100011 high 0 0 0 high high vdd_kit_mux41_s100011 0 sg13g2_mux4_1
vkit_mux41_s100100 vdd_kit_mux41_s100100 0 {vdd}
xkit_mux41_s100100 x_kit_mux41_s100100 high 0 0 high 0 0 vdd_kit_mux41_s100100 0 sg13g2_mux4_1
vkit_mux41_s100101 vdd_kit_mux41_s100101 0 {vdd}
xkit_mux41_s100101 x_kit_mux41_s100101 high 0 0 high 0 high vdd_kit_mux41_s100101 0 sg13g2_mux4_1
vkit_mux41_s100110 vdd_kit_mux41_s100110 0 {vdd}
xkit_mux41_s100110 x_kit_mux41_s100110 high 0 0 high high 0 vdd_kit_mux41_s100110 0 sg13g2_mux4_1
vkit_mux41_s100111 vdd_kit_mux41_s100111 0 {vdd}
xkit_mux41_s100111 x_kit_mux41_s100111 high 0 0 high high high vdd_kit_mux41_s100111 0 sg13g2_mux4_1
vkit_mux41_s101000 vdd_kit_mux41_s101000 0 {vdd}
xkit_mux41_s101000 x_kit_mux41_s101000 high 0 high 0 0 0 vdd_kit_mux41_s101000 0 sg13g2_mux4_1
vkit_mux41_s101001 vdd_kit_mux41_s101001 0 {vdd}
xkit_mux41_s101001 x_kit_mux41_s101001 high 0 high 0 0 high vdd_kit_mux41_s101001 0 sg13g2_mux4_1
vkit_mux41_s101010 vdd_kit_mux41_s101010 0 {vdd}
xkit_mux41_s101010 x_kit_mux41_s101010 high 0 high 0 high 0 vdd_kit_mux41_s101010 0 sg13g2_mux4_1
vkit_mux41_s101011 vdd_kit_mux41_s101011 0 {vdd}
xkit_mux41_s101011 x_kit_mux41_s101011 high 0 high 0 high high vdd_kit_mux41_s101011 0 sg13g2_mux4_1
vkit_mux41_s101100 vdd_kit_mux41_s101100 0 {vdd}
xkit_mux41_s101100 x_kit_mux41_s101100 high 0 high high 0 0 vdd_kit_mux41_s101100 0 sg13g2_mux4_1
vkit_mux41_s101101 vdd_kit_mux41_s101101 0 {vdd}
xkit_mux41_s101101 x_kit_mux41_s101101 high 0 high high 0 high vdd_kit_mux41_s101101 0 sg13g2_mux4_1
vkit_mux41_s101110 vdd_kit_mux41_s101110 0 {vdd}
xkit_mux41_s101110 x_kit_mux41_s101110 high 0 high high high 0 vdd_kit_mux41_s101110 0 sg13g2_mux4_1
vkit_mux41_s101111 vdd_kit_mux41_s101111 0 {vdd}
xkit_mux41_s101111 x_kit_mux41_s101111 high 0 high high high high vdd_kit_mux41_s101111 0 sg13g2_mux4_1
vkit_mux41_s110000 vdd_kit_mux41_s110000 0 {vdd}
xkit_mux41_s110000 x_kit_mux41_s110000 high high 0 0 0 0 vdd_kit_mux41_s110000 0 sg13g2_mux4_1
vkit_mux41_s110001 vdd_kit_mux41_s110001 0 {vdd}
xkit_mux41_s110001 x_kit_mux41_s110001 high high 0 0 0 high vdd_kit_mux41_s110001 0 sg13g2_mux4_1
vkit_mux41_s110010 vdd_kit_mux41_s110010 0 {vdd}
xkit_mux41_s110010 x_kit_mux41_s110010 high high 0 0 high 0 vdd_kit_mux41_s110010 0 sg13g2_mux4_1
vkit_mux41_s110011 vdd_kit_mux41_s110011 0 {vdd}
xkit_mux41_s110011 x_kit_mux41_s110011 high high 0 0 high high vdd_kit_mux41_s110011 0 sg13g2_mux4_1
vkit_mux41_s110100 vdd_kit_mux41_s110100 0 {vdd}
xkit_mux41_s110100 x_kit_mux41_s110100 high high 0 high 0 0 vdd_kit_mux41_s110100 0 sg13g2_mux4_1
vkit_mux41_s110101 vdd_kit_mux41_s110101 0 {vdd}
xkit_mux41_s110101 x_kit_mux41_s110101 high high 0 high 0 high vdd_kit_mux41_s110101 0 sg13g2_mux4_1
vkit_mux41_s110110 vdd_kit_mux41_s110110 0 {vdd}
xkit_mux41_s110110 x_kit_mux41_s110110 high high 0 high high 0 vdd_kit_mux41_s110110 0 sg13g2_mux4_1
vkit_mux41_s110111 vdd_kit_mux41_s110111 0 {vdd}
xkit_mux41_s110111 x_kit_mux41_s110111 high high 0 high high high vdd_kit_mux41_s110111 0 sg13g2_mux4_1
vkit_mux41_s111000 vdd_kit_mux41_s111000 0 {vdd}
xkit_mux41_s111000 x_kit_mux41_s111000 high high high 0 0 0 vdd_kit_mux41_s111000 0 sg13g2_mux4_1
vkit_mux41_s111001 vdd_kit_mux41_s111001 0 {vdd}
xkit_mux41_s111001 x_kit_mux41_s111001 high high high 0 0 high vdd_kit_mux41_s111001 0 sg13g2_mux4_1
vkit_mux41_s111010 vdd_kit_mux41_s111010 0 {vdd}
xkit_mux41_s111010 x_kit_mux41_s111010 high high high 0 high 0 vdd_kit_mux41_s111010 0 sg13g2_mux4_1
vkit_mux41_s111011 vdd_kit_mux41_s111011 0 {vdd}
xkit_mux41_s111011 x_kit_mux41_s111011 high high high 0 high high vdd_kit_mux41_s111011 0 sg13g2_mux4_1
vkit_mux41_s111100 vdd_kit_mux41_s111100 0 {vdd}
xkit_mux41_s111100 x_kit_mux41_s111100 high high high high 0 0 vdd_kit_mux41_s111100 0 sg13g2_mux4_1
vkit_mux41_s111101 vdd_kit_mux41_s111101 0 {vdd}
xkit_mux41_s111101 x_kit_mux41_s111101 high high high high 0 high vdd_kit_mux41_s111101 0 sg13g2_mux4_1
vkit_mux41_s111110 vdd_kit_mux41_s111110 0 {vdd}
xkit_mux41_s111110 x_kit_mux41_s111110 high high high high high 0 vdd_kit_mux41_s111110 0 sg13g2_mux4_1
vkit_mux41_s111111 vdd_kit_mux41_s111111 0 {vdd}
xkit_mux41_s111111 x_kit_mux41_s111111 high high high high high high vdd_kit_mux41_s111111 0 sg13g2_mux4_1

.control
set num_threads=1
op

* STATE NAMES
* They start with s, because ngspice reads a bare 000 in a list as the number 0.
set mux2_states = ( s000 s001 s010 s011 s100 s101 s110 s111 )
set mux4_states = ( s000000 s000001 s000010 s000011 s000100 s000101 s000110 s000111 s001000 s001001 s001010 s001011 s001100 s001101 s001110 s001111 s010000 s010001 s010010 s010011 s010100 s010101 s010110 s010111 s011000 s011001 s011010 s011011 s011100 s011101 s011110 s011111 s100000 s100001 s100010 s100011 s100100 s100101 s100110 s100111 s101000 s101001 s101010 s101011 s101100 s101101 s101110 s101111 s110000 s110001 s110010 s110011 s110100 s110101 s110110 s110111 s111000 s111001 s111010 s111011 s111100 s111101 s111110 s111111 )

* LEAKAGE OF EACH STATE
foreach cell mux21 mux24 kit_mux21 kit_mux22
  let {$cell}_leak_na = vector(8)
  let index = 0
  foreach state $mux2_states
    let {$cell}_leak_na[index] = -i(v{$cell}_{$state}) * 1e9
    let index = index + 1
  end
end

foreach cell mux41 kit_mux41
  let {$cell}_leak_na = vector(64)
  let index = 0
  foreach state $mux4_states
    let {$cell}_leak_na[index] = -i(v{$cell}_{$state}) * 1e9
    let index = index + 1
  end
end

* LARGEST AND MEAN
foreach cell mux21 mux24 mux41 kit_mux21 kit_mux22 kit_mux41
  let {$cell}_leak_max_na = vecmax({$cell}_leak_na)
  let {$cell}_leak_mean_na = mean({$cell}_leak_na)
  print {$cell}_leak_max_na {$cell}_leak_mean_na
end

* AGAINST THE KIT
let mux21_leak_mean_ratio = mux21_leak_mean_na / kit_mux21_leak_mean_na
let mux24_leak_mean_ratio = mux24_leak_mean_na / kit_mux22_leak_mean_na
let mux41_leak_mean_ratio = mux41_leak_mean_na / kit_mux41_leak_mean_na
print mux21_leak_mean_ratio mux24_leak_mean_ratio mux41_leak_mean_ratio
.endc
.end
