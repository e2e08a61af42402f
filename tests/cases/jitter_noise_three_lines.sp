* Noise deck with a third bias line, cut to the lines that name the bias lines

xcopy_vtail vtail vtail_copy bias_copy
xcopy_vpl vpl vpl_copy bias_copy
xcopy_vcode vcode vcode_copy bias_copy

.control
set bias_lines = ( vtail vpl vcode )
.endc
