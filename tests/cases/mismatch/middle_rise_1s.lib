library (mismatch_case) {
	time_unit : 1ns;
	capacitive_load_unit (1.0, ff);
	voltage_unit : 1V;
	cell (dls_inv_1) {
		pin (Y) {
			direction : output;
			timing () {
				related_pin : "A";
				cell_rise (dls_delay) {
					index_1 ("1000000.0, 2000000.0, 4000000.0, 8000000.0, 16000000.0, 32000000.0");
					index_2 ("1.0, 2.0, 4.0, 8.0, 16.0");
					values ("310000000.0, 320000000.0, 330000000.0, 340000000.0, 350000000.0", \
						"610000000.0, 620000000.0, 630000000.0, 640000000.0, 650000000.0", \
						"910000000.0, 920000000.0, 1000000000.0, 940000000.0, 950000000.0", \
						"1210000000.0, 1220000000.0, 1230000000.0, 1240000000.0, 1250000000.0", \
						"1510000000.0, 1520000000.0, 1530000000.0, 1540000000.0, 1550000000.0", \
						"1810000000.0, 1820000000.0, 1830000000.0, 1840000000.0, 1850000000.0");
				}
				cell_fall (dls_delay) {
					index_1 ("1000000.0, 2000000.0, 4000000.0, 8000000.0, 16000000.0, 32000000.0");
					index_2 ("1.0, 2.0, 4.0, 8.0, 16.0");
					values ("1.0, 1.0, 1.0, 1.0, 1.0", "1.0, 1.0, 1.0, 1.0, 1.0", "1.0, 1.0, 1.0, 1.0, 1.0", \
						"1.0, 1.0, 1.0, 1.0, 1.0", "1.0, 1.0, 1.0, 1.0, 1.0", "1.0, 1.0, 1.0, 1.0, 1.0");
				}
			}
		}
	}
}
