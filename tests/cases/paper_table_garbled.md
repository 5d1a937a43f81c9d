# Small ranking table

Made-up ranks for the extraction tests, laid out like Table 1 of the reference paper.

## 6 Results

(nm)	cell	A	B	C	D	E	F	G	H	I	J	K	L	M	N	O
22	INV	2	5	9	14	1	7	3	12	6	10	4	15	8	11	13
65	NAND2	4	3	4	12	1	9	5	15	2	8	6	13	10	7	14
	avg	3.0	4.0	10.0	13.0	1.0	8.0	4.0	13.5	4.0	9.0	5.0	14.0	9.0	9.0	13.5
	var	2.0	2.0	2.0	2.0	0.0	2.0	2.0	4.5	8.0	2.0	2.0	2.0	2.0	8.0	0.5

**Table 1. Made-up rankings, 1 the largest effect.**
