# Pin test cases
#
# Each case copies base/ and applies its edits (file, old text, new text, in
# order; the old text must occur). "problem" cases must report a disagreement
# that contains every word of expect; "error" cases must fail to read, with
# expect in the message. An empty new text with a file and no old text removes
# the file.

# A pin missing from each view in turn

[[case]]
name = "missing_in_cdl"
kind = "problem"
edits = [["case_nand2_1.cdl", ".SUBCKT case_nand2_1 A B VGND", ".SUBCKT case_nand2_1 A VGND"],
         ["case_nand2_1.cdl", " B:I", ""]]
expect = ["case_nand2_1", "pin B", "not in CDL"]

[[case]]
name = "missing_in_verilog"
kind = "problem"
edits = [["case_nand2_1.v", "    input  B\n", ""], ["case_nand2_1.v", "input  A,", "input  A"]]
expect = ["case_nand2_1", "pin B", "not in Verilog"]

[[case]]
name = "missing_in_lef"
kind = "problem"
edits = [["cases.lef", "  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.300 0.800 0.470 0.970 ;\n    END\n  END B\n", ""]]
expect = ["case_nand2_1", "pin B", "not in LEF"]

[[case]]
name = "missing_in_liberty"
kind = "problem"
edits = [["cases.lib", "        pin (\"TE_B\") {\n            direction : \"input\";\n        }\n", ""]]
expect = ["case_ebuf_1", "pin TE_B", "not in Liberty cases.lib"]

# A direction flipped in each view in turn

[[case]]
name = "flipped_in_cdl"
kind = "problem"
edits = [["case_ebuf_1.cdl", "Z:O", "Z:I"]]
expect = ["case_ebuf_1", "pin Z", "directions", "CDL input", "LEF output"]

[[case]]
name = "flipped_in_verilog"
kind = "problem"
edits = [["case_nand2_1.v", "input  A,", "output A,"]]
expect = ["case_nand2_1", "pin A", "directions", "Verilog output", "CDL input"]

[[case]]
name = "flipped_in_lef"
kind = "problem"
edits = [["cases.lef", "OUTPUT TRISTATE", "INPUT"]]
expect = ["case_ebuf_1", "pin Z", "directions", "LEF input", "Verilog output"]

[[case]]
name = "flipped_in_liberty"
kind = "problem"
edits = [["cases.lib", "pin (\"Y\") {\n            direction : \"output\";", "pin (\"Y\") {\n            direction : \"input\";"]]
expect = ["case_nand2_1", "pin Y", "directions", "Liberty cases.lib input", "CDL output"]

[[case]]
name = "supply_flipped_in_cdl"
kind = "problem"
edits = [["case_nand2_1.cdl", "VPB:B", "VPB:I"]]
expect = ["case_nand2_1", "pin VPB", "directions", "CDL input", "LEF inout"]

# An extra pin in one view

[[case]]
name = "extra_in_liberty"
kind = "problem"
edits = [["cases.lib", "        pin (\"Y\") {", "        pin (\"C\") {\n            direction : \"input\";\n        }\n        pin (\"Y\") {"]]
expect = ["case_nand2_1", "pin C", "in Liberty cases.lib but not in CDL, Verilog, LEF"]

[[case]]
name = "cell_missing_from_lef"
kind = "problem"
edits = [["cases.lef", "MACRO case_ebuf_1", "MACRO case_ebuf_2"], ["cases.lef", "END case_ebuf_1", "END case_ebuf_2"]]
expect = ["case_ebuf_1", "not in the LEF view"]

# Garbled files

[[case]]
name = "garbled_cdl"
kind = "error"
edits = [["case_nand2_1.cdl", "B:I", "B=I"]]
expect = ["case_nand2_1.cdl:3", "PININFO item"]

[[case]]
name = "garbled_verilog"
kind = "error"
edits = [["case_ebuf_1.v", "input  TE_B", "input [TE_B"]]
expect = ["case_ebuf_1.v", "cannot read"]

[[case]]
name = "garbled_lef"
kind = "error"
edits = [["cases.lef", "SIZE 1.380 BY 2.380 ;", "SIZE 1.380 2.380 ;"]]
expect = ["cases.lef:6", "SIZE"]

[[case]]
name = "lef_pin_without_direction"
kind = "error"
edits = [["cases.lef", "  PIN A\n    DIRECTION INPUT ;\n", "  PIN A\n"]]
expect = ["cases.lef", "pin A", "no DIRECTION"]

[[case]]
name = "garbled_liberty"
kind = "error"
edits = [["cases.lib", "        pin (\"B\") {\n", "        pin (\"B\") \n"]]
expect = ["cases.lib", "cannot parse"]

# Missing files

[[case]]
name = "missing_cdl_file"
kind = "error"
edits = [["case_ebuf_1.cdl"]]
expect = ["case_ebuf_1.cdl", "file not found"]

[[case]]
name = "missing_verilog_file"
kind = "error"
edits = [["case_nand2_1.v"]]
expect = ["case_nand2_1.v", "file not found"]

[[case]]
name = "missing_lef_file"
kind = "error"
edits = [["cases.lef"]]
expect = ["cases.lef", "file not found"]

[[case]]
name = "missing_liberty_file"
kind = "error"
edits = [["cases.lib"]]
expect = ["cases.lib", "file not found"]
