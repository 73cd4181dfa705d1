// Calibration logic testbench

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "Vumbraslicer_cal.h"
#include "verilated.h"

namespace {

// Offsets and inputs are in hundredths of a trim step, so the model's
// comparisons are exact.
constexpr int kStep = 100;
constexpr int kHalfStep = 50;
constexpr int kSweepLimit = 1600;
constexpr int kTrimLimit = 1550;
constexpr int kMaxCycles = 26;
constexpr int kTimeoutCycles = 60;
constexpr int kPeriodNs = 50;
constexpr int kPrintedFailures = 25;
constexpr unsigned kPlusZero = 0x10;

// Trip points at codes +1 and -0 are two steps apart. A difference under a
// quarter of that can't be told from a dead DAC, so the sign is not taken.
constexpr double kSignMinimumMv = 0.5;

// +1 when sign = 1 raises the trip point, -1 when it lowers it, read from
// the transistor run before any check
int trim_direction = 0;

int signed_steps(unsigned code) {
    const int magnitude = code & 0xf;
    return (code & 0x10) ? magnitude : -magnitude;
}

class Bench {
  public:
    Bench() : dut_(new Vumbraslicer_cal) {}
    ~Bench() {
        dut_->final();
        delete dut_;
    }

    int failures = 0;
    int offset = 0;
    int data = 0;

    // Record a failed check
    void fail(const char* format, ...) {
        ++failures;
        if (failures > kPrintedFailures) return;
        char text[256];
        va_list args;
        va_start(args, format);
        vsnprintf(text, sizeof text, format, args);
        va_end(args);
        std::printf("  FAIL at %ld ns: %s\n", time_ns_, text);
    }

    void check(bool condition, const char* format, ...) {
        if (condition) return;
        char text[256];
        va_list args;
        va_start(args, format);
        vsnprintf(text, sizeof text, format, args);
        va_end(args);
        fail("%s", text);
    }

    // Model the slicer and settle the loop
    // trip = offset + sgn * (mag + half) * step, with the half unit on only
    // while cal is low. inp is vref while cal is high. The stage output is
    // clamped low while en is low.
    int slice_model() const {
        if (!dut_->en) return 0;
        const int sign = (dut_->trim >> 4) & 1;
        const int magnitude = dut_->trim & 0xf;
        const int half = dut_->cal ? 0 : kHalfStep;
        const int trip = offset + trim_direction * (sign ? 1 : -1) * (magnitude * kStep + half);
        const int input = dut_->cal ? 0 : data;
        return input > trip ? 1 : 0;
    }

    void settle() {
        for (int pass = 0; pass < 8; ++pass) {
            dut_->eval();
            const int slice = slice_model();
            if (slice == dut_->slice) return;
            dut_->slice = slice;
        }
        fail("slice loop does not settle");
    }

    // Drive inputs
    void set_en(int value) {
        dut_->en = value;
        settle();
    }
    void set_request(int value) {
        dut_->cal_req = value;
        settle();
    }
    void set_reset(int value) {
        dut_->rst_n = value;
        settle();
    }
    void set_clock(int value) {
        dut_->clk = value;
        settle();
    }

    // Run whole clock cycles, rising edge first
    void cycle() {
        set_clock(1);
        time_ns_ += kPeriodNs / 2;
        set_clock(0);
        time_ns_ += kPeriodNs / 2;
    }
    void cycles(int count) {
        for (int i = 0; i < count; ++i) cycle();
    }

    // Read outputs
    unsigned trim() const { return dut_->trim; }
    int cal() const { return dut_->cal; }
    int ready() const { return dut_->ready; }

    void reset() {
        dut_->clk = 0;
        dut_->en = 0;
        dut_->cal_req = 0;
        dut_->slice = 0;
        set_reset(1);
        set_reset(0);
        cycles(2);
        set_reset(1);
        cycles(2);
        check(trim() == kPlusZero && cal() == 0 && ready() == 0, "reset state wrong");
    }

    // Sleep with the clock running
    void sleep(int count) {
        set_en(0);
        cycles(count);
    }

    // Calibrating wake
    // Returns the clock edges from en to ready, or -1 on a time-out. Checks
    // that cal rises with en, ready falls with it, and that cal stays high
    // and ready low until the search completes.
    int calibrate(int new_offset, int request_drop_cycle = -1) {
        offset = new_offset;
        set_request(1);
        set_en(1);
        check(cal() == 1, "cal did not rise with en");
        check(ready() == 0, "ready did not fall with cal");
        for (int edges = 1; edges <= kTimeoutCycles; ++edges) {
            if (edges - 1 == request_drop_cycle) set_request(0);
            cycle();
            if (ready()) {
                check(cal() == 0, "ready rose with cal still high");
                return edges;
            }
            check(cal() == 1, "cal fell before ready after %d edges", edges);
        }
        fail("no ready within %d cycles (offset %d)", kTimeoutCycles, new_offset);
        return -1;
    }

    long time_ns() const { return time_ns_; }

  private:
    Vumbraslicer_cal* dut_;
    long time_ns_ = 0;
};

// Expected outcome of a search
bool inside_range(int offset) { return std::abs(offset) <= kTrimLimit; }

int residual(int offset, unsigned code) {
    return offset + trim_direction * (code & 0x10 ? 1 : -1) * ((int)(code & 0xf) * kStep + kHalfStep);
}

bool code_correct(int offset, unsigned code) {
    if (inside_range(offset)) return std::abs(residual(offset, code)) <= kHalfStep;
    const unsigned saturated = offset * trim_direction < 0 ? 0x1f : 0x0f;
    return code == saturated;
}

// Read one "name = number" line of the trim sign run
bool read_figure(const std::string& text, const char* name, double& value) {
    std::istringstream lines(text);
    std::string line;
    int found = 0;
    const std::string prefix = std::string(name) + " = ";
    while (std::getline(lines, line)) {
        if (line.compare(0, prefix.size(), prefix) != 0) continue;
        const char* start = line.c_str() + prefix.size();
        char* end = nullptr;
        value = std::strtod(start, &end);
        if (end == start || *end != '\0' || !std::isfinite(value)) return false;
        ++found;
    }
    return found == 1;
}

// Take the trim sign from the trip points of the transistor run
// Returns false with a message when the file is missing or garbled.
bool read_trim_sign(const char* path) {
    std::ifstream file(path);
    if (!file) {
        std::printf("trim sign: cannot read %s\n", path);
        return false;
    }
    std::stringstream text;
    text << file.rdbuf();
    double plus1 = 0;
    double minus0 = 0;
    if (!read_figure(text.str(), "trip_plus1_mv", plus1) ||
        !read_figure(text.str(), "trip_minus0_mv", minus0)) {
        std::printf("trim sign: %s must hold trip_plus1_mv and trip_minus0_mv once each\n", path);
        return false;
    }
    if (std::fabs(plus1 - minus0) < kSignMinimumMv) {
        std::printf("trim sign: codes +1 and -0 trip at %.3f and %.3f mV, too close to tell the sign\n",
                    plus1, minus0);
        return false;
    }
    trim_direction = plus1 > minus0 ? 1 : -1;
    std::printf("trim sign: code +1 trips at %+.3f mV and -0 at %+.3f mV about vref, so sign = 1 %s"
                " the trip point\n", plus1, minus0, trim_direction > 0 ? "raises" : "lowers");
    return true;
}

// Residual sweep over +-16 steps (R1) and cycle count
void residual_sweep(Bench& bench, int& worst_cycles) {
    std::printf("residual sweep: offsets -16.00 to +16.00 steps in 0.01 steps\n");
    const int start_failures = bench.failures;
    int worst_residual = 0;
    int wakes = 0;
    for (int offset = -kSweepLimit; offset <= kSweepLimit; ++offset) {
        bench.sleep(2);
        const int edges = bench.calibrate(offset);
        ++wakes;
        if (edges > worst_cycles) worst_cycles = edges;
        const unsigned code = bench.trim();
        bench.check(code_correct(offset, code), "offset %+.2f steps gives code %+d (%s%u)",
                    offset / 100.0, signed_steps(code), code & 0x10 ? "+" : "-", code & 0xf);
        if (inside_range(offset) && std::abs(residual(offset, code)) > worst_residual)
            worst_residual = std::abs(residual(offset, code));

        // Hold the code through a few cycles of reception
        bench.data = (offset & 1) ? 2000 : -2000;
        bench.cycles(3);
        bench.check(bench.trim() == code && bench.cal() == 0 && bench.ready() == 1,
                    "code or flags changed during reception");
        bench.data = 0;
    }
    std::printf("residual sweep: %d wakes, worst residual %.2f step inside +-15.5 steps, "
                "%d failures\n", wakes, worst_residual / 100.0, bench.failures - start_failures);
}

// Sleep in every cycle of a search (R4) and of the commit
// Drops en after a given number of clock edges, with the clock high or
// low, kept running or stopped, then wakes with cal_req low and no clock.
struct Interruption {
    int old_offset;
    bool calibrated_before;
    int new_offset;
};

void interrupted_search(Bench& bench, bool commit_only) {
    const std::vector<Interruption> cases = {
        {-730, true, -820},
        {+825, true, -1312},
        {+12, true, +1444},
        {0, false, -377},
    };
    const char* title = commit_only ? "commit sequence" : "interrupted search";
    std::printf("%s: en dropped after every clock edge, clock kept and stopped\n", title);
    const int start_failures = bench.failures;
    int runs = 0;

    for (const Interruption& item : cases) {
        // Find the new code and the edges of a full search
        bench.reset();
        bench.sleep(2);
        const int full_edges = bench.calibrate(item.new_offset);
        const unsigned new_code = bench.trim();
        if (full_edges < 3) {
            bench.fail("%s: reference search did not complete", title);
            continue;
        }
        const int first_commit_edge = full_edges - 2;
        const int low = commit_only ? first_commit_edge - 1 : 0;
        const int high = commit_only ? full_edges : first_commit_edge - 1;

        for (int clock_kept = 0; clock_kept <= 1; ++clock_kept) {
            for (int clock_high = 0; clock_high <= 1; ++clock_high) {
                for (int edges = low; edges <= high; ++edges) {
                    if (clock_high && edges == 0) continue;

                    // Store the old code
                    bench.reset();
                    if (item.calibrated_before) {
                        bench.sleep(2);
                        bench.calibrate(item.old_offset);
                    }
                    bench.sleep(2);
                    const unsigned old_code = bench.trim();
                    const int old_ready = bench.ready();
                    if (old_code == new_code) bench.fail("%s: old and new codes equal", title);

                    // Start the wake to be cut short
                    bench.offset = item.new_offset;
                    bench.set_request(1);
                    bench.set_en(1);
                    if (clock_high) {
                        bench.cycles(edges - 1);
                        bench.set_clock(1);
                    } else {
                        bench.cycles(edges);
                    }
                    bench.set_en(0);
                    bench.check(bench.cal() == 0, "cal high after en fell");
                    if (clock_kept) {
                        bench.set_clock(0);
                        bench.cycles(30);
                    }
                    bench.set_request(0);

                    // Wake with cal_req low and no clock edge
                    bench.set_en(1);
                    const unsigned code = bench.trim();
                    const int ready = bench.ready();
                    bench.check(bench.cal() == 0, "%s: cal high at wake after %d edges", title,
                                edges);
                    if (commit_only) {
                        bench.check(code == old_code || code == new_code,
                                    "code %02x after %d edges, old %02x, new %02x", code, edges,
                                    old_code, new_code);
                        bench.check(ready == old_ready || (ready == 1 && code == new_code),
                                    "ready %d with code %02x after %d edges", ready, code, edges);
                    } else {
                        bench.check(code == old_code, "trim %02x after %d edges, stored %02x",
                                    code, edges, old_code);
                        bench.check(ready == old_ready, "ready %d after %d edges, was %d", ready,
                                    edges, old_ready);
                    }

                    // Keep the code through reception
                    bench.set_clock(0);
                    bench.data = 2000;
                    bench.cycles(4);
                    bench.data = 0;
                    bench.check(bench.cal() == 0 && bench.trim() == code && bench.ready() == ready,
                                "stored wake changed after %d edges", edges);
                    ++runs;
                }
            }
        }
    }
    std::printf("%s: %d interrupted wakes, %d failures\n", title, runs,
                bench.failures - start_failures);
}

// cal follows en and cal_req with no clock edge (R7)
void combinational_cal(Bench& bench) {
    std::printf("clockless cal: en and cal_req toggled with the clock held\n");
    const int start_failures = bench.failures;
    for (int clock_level = 0; clock_level <= 1; ++clock_level) {
        bench.reset();
        bench.sleep(2);
        bench.calibrate(-345);
        const unsigned stored = bench.trim();
        bench.sleep(2);
        bench.set_clock(clock_level);

        // Calibrating wake
        bench.set_request(1);
        bench.check(bench.cal() == 0 && bench.ready() == 1, "flags wrong in sleep");
        bench.set_en(1);
        bench.check(bench.cal() == 1, "cal did not rise with en (clock at %d)", clock_level);
        bench.check(bench.ready() == 0, "ready did not fall with cal (clock at %d)", clock_level);
        bench.check((bench.trim() & 0xf) == 0, "trial magnitude not zero at wake");

        // Drop cal_req while awake
        bench.set_request(0);
        bench.check(bench.cal() == 1, "cal fell with cal_req while en high");

        // Sleep
        bench.set_en(0);
        bench.check(bench.cal() == 0, "cal did not fall with en");
        bench.check(bench.ready() == 1 && bench.trim() == stored, "sleep lost the stored code");

        // Stored-code wake, then a request while awake
        bench.set_en(1);
        bench.check(bench.cal() == 0 && bench.ready() == 1 && bench.trim() == stored,
                    "stored wake wrong");
        bench.set_request(1);
        bench.check(bench.cal() == 0, "cal rose with cal_req while en high");

        // Sleep with cal_req high, then wake
        bench.set_en(0);
        bench.set_en(1);
        bench.check(bench.cal() == 1 && bench.ready() == 0, "cal did not rise at the next wake");
        bench.set_en(0);
        bench.set_request(0);
        bench.set_clock(0);
    }
    std::printf("clockless cal: %d failures\n", bench.failures - start_failures);
}

// cal_req pulse and cal_req raised during reception
void request_changes(Bench& bench) {
    std::printf("cal_req changes: pulse dropped after 300 ns, raised during reception\n");
    const int start_failures = bench.failures;
    const int offsets[] = {-1299, -417, -3, 88, 736, 1511};
    for (int offset : offsets) {
        // Pulse of 300 ns at 20 MHz
        bench.reset();
        bench.sleep(2);
        const int edges = bench.calibrate(offset, 300 / kPeriodNs);
        bench.check(edges > 0 && edges <= kMaxCycles, "pulse: %d edges", edges);
        const unsigned code = bench.trim();
        bench.check(code_correct(offset, code), "pulse: offset %+.2f gives code %02x",
                    offset / 100.0, code);

        // Request while receiving
        bench.sleep(2);
        bench.set_en(1);
        bench.data = -2000;
        bench.cycles(3);
        bench.set_request(1);
        for (int i = 0; i < 40; ++i) {
            bench.cycle();
            bench.data = -bench.data;
            bench.check(bench.cal() == 0 && bench.trim() == code && bench.ready() == 1,
                        "reception disturbed by cal_req at cycle %d", i);
        }
        bench.set_request(0);
        bench.cycles(2);
        bench.data = 0;
        bench.sleep(2);
    }
    std::printf("cal_req changes: %d failures\n", bench.failures - start_failures);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc != 2) {
        std::printf("usage: %s TRIM_SIGN_FILE\n", argv[0]);
        return 1;
    }
    if (!read_trim_sign(argv[1])) return 1;
    Bench bench;
    int worst_cycles = 0;

    bench.reset();
    residual_sweep(bench, worst_cycles);
    interrupted_search(bench, false);
    interrupted_search(bench, true);
    combinational_cal(bench);
    request_changes(bench);

    std::printf("cycle count: worst %d edges from en to ready, limit %d\n", worst_cycles,
                kMaxCycles);
    bench.check(worst_cycles > 0 && worst_cycles <= kMaxCycles,
                "en to ready takes %d cycles", worst_cycles);

    std::printf("failures = %d\n", bench.failures);
    return 0;
}
