<!-- Written by hilint.comparison from lib/*.lib and the kit's sg13g2_stdcell Liberty files. -->
# Our cells beside the kit's

Delays are cell_rise and cell_fall at an input slew of 96.6 ps and a load of 23.4 fF,
the second slew and load index of the kit's delay template, read from each Liberty file.
A cell of four times the drive has a load index four times larger in both libraries, so
its delays (marked *) are interpolated in its table as STA does. Areas are in um2, delays in ps.

| cell | corner | area | rise | fall | kit cell | kit area | kit rise | kit fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_x1 | tt | 8.8704 | 116.7 | 104.0 | sg13g2_inv_1 | 5.4432 | 127.4 | 117.8 |
| buf_x4 | tt | 19.9584 | 111.3 * | 117.8 * | sg13g2_buf_4 | 14.5152 | 131.1 * | 115.6 * |
| inv_x1 | ss | 8.8704 | 161.6 | 145.7 | sg13g2_inv_1 | 5.4432 | 172.2 | 162.2 |
| buf_x4 | ss | 19.9584 | 154.9 * | 164.3 * | sg13g2_buf_4 | 14.5152 | 183.4 * | 159.0 * |
