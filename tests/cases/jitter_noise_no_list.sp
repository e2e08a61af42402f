* Noise deck whose bias line list is missing

xcopy_vtail vtail vtail_copy bias_copy
xcopy_vpl vpl vpl_copy bias_copy

.control
set held_points = ( 1 2 3 4 5 )
.endc
