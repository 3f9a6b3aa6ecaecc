#------------------------------------------------------------------------------
# test_run_tests.py  the analysis test runner finds its package
#------------------------------------------------------------------------------

import unittest


class PackageTest(unittest.TestCase):
    def test_package_imports(self):
        import analysis
        self.assertTrue(analysis.__file__.endswith("__init__.py"))


if __name__ == "__main__":
    unittest.main()
