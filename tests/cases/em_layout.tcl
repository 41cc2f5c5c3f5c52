# wire sizes as a layout script sets them
set lna_column_w        0.36    ;# metal1 on every diffusion column
set lna_via_cuts        2
set label_text          abc
    set indented_w      0.5
