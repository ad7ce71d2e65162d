# Truncated Touchstone files

scikit-rf 2.3.0 does not reject a damaged Touchstone file with a clear message. A 3-port file that lost its last line or was cut in the middle of a number fails deep inside its parser with an unrelated numpy error. A file that lost whole frequency points is read without complaint and simply has fewer points.

The checked reader in measure/files.py therefore counts the data lines against the layout of the format before scikit-rf sees the file. Every point of a 3-port must be three lines of 7, 6 and 6 values, the file must end with a newline, and the values that scikit-rf returns must equal those parsed from the text. A file that is short of whole points still has a valid layout, so the sparams post script also compares the frequencies and values read back with those it wrote. The tests cut a written file at the last line, two lines, mid-number and half way, and drop one whole point, and each case must fail.
