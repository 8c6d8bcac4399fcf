<!-- results plot pair -->
<!-- end results -->
