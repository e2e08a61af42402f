* Noise deck that lists a bias line without its copy

xcopy_vtail vtail vtail_copy bias_copy
xcopy_vpl vpl vpl_copy bias_copy

.control
set bias_lines = ( vtail vpl vcode )
.endc
