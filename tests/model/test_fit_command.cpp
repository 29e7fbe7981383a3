#include <sys/wait.h>

#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "model_parameters.hpp"

using tonra_test::case_path;

namespace {

std::string tool;
std::string work;

struct Result {
    int status = -1;
    std::string output;
};

// runs the tool with words already quoted for the shell, keeping stdout
Result run(const std::string& arguments)
{
    Result result;
    std::FILE* pipe = popen((tool + " " + arguments + " 2>/dev/null").c_str(), "r");
    if (pipe == nullptr)
        return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe) != nullptr)
        result.output += buffer;
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string contents(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return file ? text.str() : "";
}

std::string fit_arguments(const std::string& transfer, const std::string& out)
{
    return "fit-params --bands " + case_path("fit_tt_bands.txt") + " --transfer " + case_path(transfer) +
           " --dc " + case_path("fit_tt_dc.txt") + " --divider " + case_path("fit_tt_divider.txt") +
           " --resistance 1600 --c1 35e-12 --c2 1.2e-12 --target 4.412500e+09 --corner tt --vdd 0.7 --temp 25"
           " --fref 500e6 --vs-pole 244531254 --vco-start 9.461756e-09 --window-low 0.2230"
           " --window-high 0.4770 --div-ghz 4.407718"
           " --comment 'benches/model.sh loop, corner tt, NFRAC 8.825, 2026-12-20' --out " + out;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_fit_command TONRA_MODEL WORK_DIR\n");
        return 2;
    }
    tool = argv[1];
    work = argv[2];
    if (std::system(("mkdir -p " + work).c_str()) != 0)
        return 2;

    // the tt parameter file that the bench's awk wrote from the same raw tables
    const std::string params = work + "/tt.params";
    std::remove(params.c_str());
    CHECK(run(fit_arguments("fit_tt_transfer.txt", params)).status == 0);
    const std::string written = contents(params);
    CHECK(!written.empty() && written == contents(case_path("fit_tt.params")));

    // a table of one band, as the loop bench fits; a band outside the range or missing fails
    const std::string partial = work + "/partial.params";
    std::remove(partial.c_str());
    const std::string one_band = " --bands " + case_path("fit_tt_bands_9.txt") + " ";
    std::string arguments = fit_arguments("fit_tt_transfer.txt", partial);
    arguments.replace(arguments.find(" --bands "), (" --bands " + case_path("fit_tt_bands.txt") + " ").size(), one_band);
    CHECK(run(arguments + " --fitted-bands 9:9").status == 0);
    CHECK(contents(partial).find("\nfitted_bands 9 9\n") != std::string::npos);
    Result stepped = run("step " + partial + " --nfrac 8.825 --band 9 --gain 3 --vctrl 0.35 --step-ps 100 --cycles 10 --trace " + work + "/partial_trace.txt");
    CHECK(stepped.status == 0);
    CHECK(run("step " + partial + " --nfrac 8.825 --band 8 --gain 3 --vctrl 0.35 --step-ps 100 --cycles 10 --trace " + work + "/partial_trace.txt").status == 1);
    std::remove(partial.c_str());
    CHECK(run(arguments + " --fitted-bands 8:9").status == 2);
    CHECK(run(fit_arguments("fit_tt_transfer.txt", partial) + " --fitted-bands 9:9").status == 2);
    CHECK(run(arguments + " --fitted-bands 9").status == 2);
    CHECK(contents(partial).empty());

    // a failed fit leaves no file
    const std::string failed = work + "/failed.params";
    std::remove(failed.c_str());
    CHECK(run(fit_arguments("no_such_transfer.txt", failed)).status == 2);
    CHECK(run(fit_arguments("fit_transfer_rising.txt", failed)).status == 1);
    CHECK(run(fit_arguments("fit_transfer_short.txt", failed)).status == 2);
    CHECK(contents(failed).empty());

    // the filter as the bench reads it from the netlist
    Result result = run("netlist-value " + case_path("fit_tt_lpf.sp") + " lpf Rzero --scale 1.0");
    CHECK(result.status == 0 && result.output == "value = 1.600000e+03\n");
    result = run("netlist-value " + case_path("fit_tt_lpf.sp") + " lpf C1 --scale 1.2");
    CHECK(result.status == 0 && result.output == "value = 4.200000e-11\n");
    CHECK(run("netlist-value " + case_path("fit_tt_lpf.sp") + " lpf C3 --scale 1.0").status == 2);
    CHECK(run("netlist-value " + case_path("fit_tt_lpf.sp") + " lpf C1 --scale big").status == 2);

    // preset in a band and in the nearest band at vpre
    const std::string bands = " --bands " + case_path("fit_bands.txt");
    result = run("preset" + bands + " --target 4.7e9 --band 1");
    CHECK(result.status == 0 && result.output == "band = 1\nvctrl = 0.3750\nvs = 0.3500\n");
    result = run("preset" + bands + " --target 4.85e9 --nearest 0.3");
    CHECK(result.status == 0 && result.output == "band = 2\nvctrl = 0.3500\nvs = 0.4300\n");
    CHECK(run("preset" + bands + " --target 4.5e9 --band 0").status == 1);
    CHECK(run("preset" + bands + " --target 4.7e9 --band 1 --nearest 0.3").status == 2);
    CHECK(run("preset" + bands + " --target 4.7e9").status == 2);
    CHECK(run("preset" + bands + " --target 4.7e9 --band 16").status == 2);
    CHECK(run("preset" + bands + " --target fast --band 1").status == 2);
    for (const char* name : {"fit_bands_short.txt", "fit_bands_garbled.txt", "no_such_bands.txt"})
        CHECK(run("preset --bands " + case_path(name) + " --target 4.7e9 --band 1").status == 2);

    // the ring's own lock, 50 MHz above band 0's table
    result = run("ring-lock" + bands + " --band 0 --vctrl 0.25 --hz 3.95e9 --target 3.8e9");
    CHECK(result.status == 0 &&
          result.output == "offset_hz = 5.000000e+07\nkvco_hz_per_v = -2.000000e+09\nvctrl = 0.312500\n");
    CHECK(run("ring-lock" + bands + " --band 0 --vctrl 0.45 --hz 3.3e9 --target 3.4e9").status == 1);
    CHECK(run("ring-lock" + bands + " --band 0 --vctrl 0.25 --target 3.8e9").status == 2);
    CHECK(run("ring-lock" + bands + " --band 0 --vctrl 0.25 --hz fast --target 3.8e9").status == 2);
    CHECK(run("ring-lock --bands " + case_path("fit_bands_garbled.txt") +
              " --band 0 --vctrl 0.25 --hz 3.95e9 --target 3.8e9").status == 2);

    // the other forms
    result = run("netlist-value " + case_path("fit_netlist.sp") + " suffixes R1 --scale 1.1");
    CHECK(result.status == 0 && result.output == "value = 2.200000e+06\n");
    CHECK(run("netlist-value " + case_path("fit_netlist.sp") + " bad Rplain --scale 1").status == 2);
    result = run("pwl-table" + bands + " --band 1 --target 4.4e9");
    CHECK(result.status == 0 &&
          result.output == ", 0.2, -2.000000e+08, 0.3, 0.000000e+00, 0.4, 4.000000e+08\n");
    result = run("fba-cycles --divider " + case_path("fit_divider.txt") + " --target 4.4e9");
    CHECK(result.status == 0 && result.output == "fba_cycles = 0.308000\n");
    CHECK(run("fba-cycles --divider " + case_path("fit_bands.txt") + " --target 4.4e9").status == 2);

    result = run("correction " + case_path("fit_correction.txt") + " --cycles 3");
    CHECK(result.status == 0 && result.output == "correction_pct = 75.00\n");
    CHECK(run("correction " + case_path("fit_correction_late.txt") + " --cycles 3").status == 2);
    CHECK(run("correction " + case_path("fit_correction.txt") + " --cycles 2.5").status == 2);

    // from lock: cycles 0 and 1 are the baseline at -0.5e-10, the step lands at cycle 2
    result = run("correction " + case_path("fit_correction_baseline.txt") + " --cycles 3 --baseline 2");
    CHECK(result.status == 0 && result.output == "correction_pct = 80.00\n");
    result = run("correction " + case_path("fit_correction_baseline.txt") + " --cycles 3 --baseline 1");
    CHECK(result.status == 0 && result.output == "correction_pct = 350.00\n");
    CHECK(run("correction " + case_path("fit_correction_baseline.txt") + " --cycles 4 --baseline 2").status == 2);
    CHECK(run("correction " + case_path("fit_correction_baseline.txt") + " --cycles 3 --baseline 0").status == 2);

    return tonra_test::finish("fit_command");
}
