* every control line low from the logic supply
vlow low 0 0
xbufladder ladder_en low vddd 0 sg13g2_buf_1
xbufshunt shunt_off low vddd 0 sg13g2_buf_1
xbuftie tie_en low vddd 0 sg13g2_buf_1
xbuftap0 tap0 low vddd 0 sg13g2_buf_1
xbuftap1 tap1 low vddd 0 sg13g2_buf_1
xbuftap2 tap2 low vddd 0 sg13g2_buf_1
xbuftap3 tap3 low vddd 0 sg13g2_buf_1
